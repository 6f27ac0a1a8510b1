Linearity of the whole channel with a 5 mV-peak differential sine at 40 Hz
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.include channel_held.inc

* LOGIC INPUTS
vmodesrc modesrc 0 pwl(0 0 20u {mode*vdd})
* The register is held: its settle output follows rst_n, released at 220u.
vsettlesrc settlesrc 0 pwl(0 {vdd} 220u {vdd} 220.001u 0)
vshortsrc shortsrc 0 0
vinjectsrc injectsrc 0 0
vmonitorsrc monitorsrc 0 0

* ELECTRODES
* 5 mV peak differential from 150 ms, after the restore phase of the power-up release, on the
* common mode
vp ep half sin(0 2.5m 40 150m)
vn en half sin(0 -2.5m 40 150m)
rep ep inp 10k
cep ep inp 47n
ren en inn 10k
cen en inn 47n

* MEASUREMENTS
* The baseline is the mean of out over 145 to 150 ms. The sine runs 125 ms, in which the first
* channel's walk reached its size, and distortion and the mean are taken over its last two
* periods, 225 to 275 ms.
* recover's fires are counted from 5 ms, once the power-up is over
* The 100 us step limit, 250 steps a period, moved thd_pct by at most 0.0003 (low-power, ss_cold)
* and mean_shift_mv by at most 0.04 mV against 20 us, at tt, ss_cold and ff_hot in both modes.
.save v(out) v(xdut.xrecover.fire)
.csparam supply = {vdd}
.control
set wr_singlescale
tran 20u 275m 0 100u
linearize v(out) v(xdut.xrecover.fire)
wrdata linearity.txt v(out)
let fire = v(xdut.xrecover.fire)/supply
wrdata recover.txt fire
.endc
.end
