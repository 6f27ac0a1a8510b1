Recovery of the whole channel from a differential pulse on the electrodes, its size and length from amplitude and width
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
* the pulse starts at 150 ms, after the restore phase of the power-up release, on the common mode
vp ep half pwl(0 0 150m 0 150.01m {amplitude/2} {150m + width} {amplitude/2} {150.01m + width} 0)
vn en half pwl(0 0 150m 0 150.01m {-amplitude/2} {150m + width} {-amplitude/2} {150.01m + width} 0)
rep ep inp 10k
cep ep inp 47n
ren en inn 10k
cen en inn 47n

* MEASUREMENTS
* The baseline is the mean of out over 145 to 150 ms, and the mean over 5 ms from 150 ms after the
* later of the pulse's end and the release of recover is set against it.
* The 100 us step limit moved no figure by more than 0.5 uV against 20 us (tt, every row) and
* halved the run. 500 us moved pace_large, pace_medium, pace_small, clip_wb and clip_lp by at
* most 0.37 uV against 100 us at the five corners and took a fifth less time; the pulse edges and
* recover's edges still get their own short steps.
.save v(ep) v(en) v(out) v(xdut.xrecover.fire)
.csparam supply = {vdd}
.control
set wr_singlescale
tran 10u 315m 0 500u
linearize v(ep) v(en) v(out) v(xdut.xrecover.fire)
let drive = v(ep) - v(en)
let fire = v(xdut.xrecover.fire)/supply
wrdata overload.txt drive v(out) fire
.endc
.end
