Recovery of the whole channel from a lasting 300 mV differential step on the electrodes
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.include channel_powered.inc

* LOGIC INPUTS
vmodesrc modesrc 0 pwl(0 0 20u {mode*vdd})
vrstsrc rstsrc 0 pwl(0 0 220u 0 220.001u {vdd})
vclksrc clksrc 0 pwl(0 0 1 0)
vdatasrc datasrc 0 pwl(0 0 1 0)

* ELECTRODES
* the step comes at 150 ms, after the restore phase of the power-up release, on the common mode,
* as when an electrode is seated again
vp ep half pwl(0 0 150m 0 150.01m 150m)
vn en half pwl(0 0 150m 0 150.01m -150m)
rep ep inp 10k
cep ep inp 47n
ren en inn 10k
cen en inn 47n

* MEASUREMENTS
* The baseline is the mean of out over 145 to 150 ms, and the mean over 5 ms from 250 ms after the
* later of the step and the release of recover is set against it.
* The 100 us step limit keeps the 415 ms run short; the edges still get their own steps.
.save v(ep) v(en) v(out) v(xdut.xchannel.xrecover.fire)
.csparam supply = {vdd}
.control
set wr_singlescale
tran 10u 415m 0 100u
linearize v(ep) v(en) v(out) v(xdut.xchannel.xrecover.fire)
let drive = v(ep) - v(en)
let fire = v(xdut.xchannel.xrecover.fire)/supply
wrdata step.txt drive v(out) fire
.endc
.end
