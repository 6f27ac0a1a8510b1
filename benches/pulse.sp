Recovery of the whole channel from a 5 mV, 2 ms differential pulse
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
* 5 mV differential from 150 to 152 ms, after the restore phase of the power-up release, on the
* common mode
vp ep half pwl(0 0 150m 0 150.01m 2.5m 152m 2.5m 152.01m 0)
vn en half pwl(0 0 150m 0 150.01m -2.5m 152m -2.5m 152.01m 0)
rep ep inp 10k
cep ep inp 47n
ren en inn 10k
cen en inn 47n

* MEASUREMENTS
* baseline over 145 to 150 ms before the pulse and over 197 to 202 ms, the 5 ms ending 50 ms after it
* recover's fires are counted from 5 ms, once the power-up is over
* The 100 us step limit moved baseline_uv by at most 0.12 uV and peak_v by at most 0.3 mV against
* 20 us, at tt, ss_cold and ff_hot. The pulse edges still get their own short steps.
.save v(out) v(xdut.xrecover.fire)
.csparam supply = {vdd}
.control
set wr_singlescale
tran 10u 202m 0 100u
linearize v(out) v(xdut.xrecover.fire)
wrdata pulse.txt v(out)
let fire = v(xdut.xrecover.fire)/supply
wrdata recover.txt fire
.endc
.end
