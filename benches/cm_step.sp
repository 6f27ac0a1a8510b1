Gain of the whole channel before and after a lasting common-mode step on both electrodes
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.include channel_held.inc

* LOGIC INPUTS
vmodesrc modesrc 0 pwl(0 0 20u {mode*vdd})
* The register is held: its settle output follows rst_n, released at 220 us.
vsettlesrc settlesrc 0 pwl(0 {vdd} 220u {vdd} 220.001u 0)
vshortsrc shortsrc 0 0
vinjectsrc injectsrc 0 0
vmonitorsrc monitorsrc 0 0

* ELECTRODES
* 1 mV-peak differential sine at 40 Hz throughout, and a common-mode step of cm volts on both
* electrodes at step_time, as when a re-seated electrode pair moves its half-cell potentials; the
* step comes after the restore phase of the power-up release
.param step_time=150m
vcm common half pwl(0 0 {step_time} 0 {step_time + 10u} {cm})
vp ep common sin(0 0.5m 40)
vn en common sin(0 -0.5m 40)
rep ep inp 10k
cep ep inp 47n
ren en inn 10k
cen en inn 47n

* MEASUREMENTS
* The gain is the 40 Hz component of out against that of the drive, each correlated over two
* whole periods on a 10 us grid: the 50 ms before the step, and 50 ms from 250 ms after it.
* trips_after_step counts recover's fires after the step, which the common-mode watch starts.
.save v(ep) v(en) v(out) v(xdut.xrecover.fire)
.csparam supply = {vdd}
.control
tran 10u 450m 0 100u
linearize v(ep) v(en) v(out) v(xdut.xrecover.fire)
let drive = v(ep) - v(en)
let high = v(xdut.xrecover.fire)/supply gt 0.5
let points = length(high)
let rises = (high[1, points - 1] - high[0, points - 2]) gt 0.5
let later = time[1, points - 1]
let trips_after_step = mean(rises*(later gt 150m))*length(rises)
let sine = sin(2*pi*40*time)
let cosine = cos(2*pi*40*time)
let before = (time ge 100m) * (time lt 150m)
let after = (time ge 400m) * (time lt 450m)
let in_before = sqrt(mean(drive*sine*before)^2 + mean(drive*cosine*before)^2)
let out_before = sqrt(mean(v(out)*sine*before)^2 + mean(v(out)*cosine*before)^2)
let in_after = sqrt(mean(drive*sine*after)^2 + mean(drive*cosine*after)^2)
let out_after = sqrt(mean(v(out)*sine*after)^2 + mean(v(out)*cosine*after)^2)
let gain_before_db = db(out_before/in_before)
let gain_after_db = db(out_after/in_after)
let gain_shift_db = abs(gain_after_db - gain_before_db)
echo "gain_before_db = $&gain_before_db"
echo "gain_after_db = $&gain_after_db"
echo "gain_shift_db = $&gain_shift_db"
echo "trips_after_step = $&trips_after_step"
.endc
.end
