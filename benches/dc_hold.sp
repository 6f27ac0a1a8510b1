Operating point of the channel in normal mode, settle switches open, no stand-ins
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.param mode_level={mode}
.param settle_level=0
.include channel_static.inc
.include recover_idle.inc

* SOLVER
* At room temperature p, n and the elements' inner nodes hang on femtoamperes, and Newton needs
* more than its default 100 iterations from the first guess; gmin and source stepping do not
* reach the point at all. With the restore block and the common-mode watch in the channel, 26 of
* the 180 runs at tt and 27, 37 or 60 C fell back at 1000 iterations, one of them at 60 C. At 2000
* 10 fall back, none at 60 C, and the runs that converged before give the same figures; 5000
* left 6 but took half as long again over the 180 runs, which CI's time could not afford.
.option itl1=2000

* ELECTRODES
rep half inp 10k
cep half inp 47n
ren half inn 10k
cen half inn 47n

* DEVICE UNDER TEST
xdut inp inn out out atb iref mode settle short_en inject_en monitor_en vdd 0 channel

* MEASUREMENTS
* A failed operating point falls back to a 10 us transient, which leaves p, n and vcm where the
* ramp left them. The post step reads the log for it and prints op_converged.
.control
op
let out_dc = 1000*abs(v(out) - v(half))
let p_dc = 1000*abs(v(xdut.p) - v(xdut.vcm))
let gate_dc = 1000*(v(xdut.vfb) - v(xdut.vcm))
echo "out_dc_mv = $&out_dc"
echo "p_dc_mv = $&p_dc"
echo "gate_above_vcm_mv = $&gate_dc"
.endc
.end
