Recovery of the whole channel from a lasting 300 mV differential step on the electrodes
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
.save v(ep) v(en) v(out) v(xdut.xrecover.fire)
.csparam supply = {vdd}
.control
set wr_singlescale
tran 10u 415m 0 100u
linearize v(ep) v(en) v(out) v(xdut.xrecover.fire)
let drive = v(ep) - v(en)
let fire = v(xdut.xrecover.fire)/supply
wrdata step.txt drive v(out) fire
.endc
.end
