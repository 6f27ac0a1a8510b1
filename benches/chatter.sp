Recovery and reset of the whole channel under a 5 mV-peak 50 Hz sine, with a lasting electrode step and an rst_n pulse at crests
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.include channel_held.inc

* TIMING
* the sine's positive crests fall at 5 ms and every 20 ms after
.param step_at=145m
.param reset_at=325m
.param restore_length=140m
.param period=20m

* LOGIC INPUTS
vmodesrc modesrc 0 pwl(0 0 20u {mode*vdd})
* The register is held: its settle output follows rst_n, which is low until 220 us and for 300 us
* before reset_at.
vsettlesrc settlesrc 0 pwl(0 {vdd} 220u {vdd} 220.001u 0 {reset_at - 300u} 0 {reset_at - 299.999u} {vdd}
+ {reset_at} {vdd} {reset_at + 1n} 0)
vshortsrc shortsrc 0 0
vinjectsrc injectsrc 0 0
vmonitorsrc monitorsrc 0 0

* ELECTRODES
* 5 mV peak differential at 50 Hz from the start, and a lasting 300 mV differential step
vsinep sp half sin(0 2.5m 50)
vsinen sn half sin(0 -2.5m 50)
vp ep sp pwl(0 0 {step_at} 0 {step_at + 10u} 150m)
vn en sn pwl(0 0 {step_at} 0 {step_at + 10u} -150m)
rep ep inp 10k
cep ep inp 47n
ren en inn 10k
cen en inn 47n

* MEASUREMENTS
* A fire counts when it is high at some time in its window: its rises inside the window, and one
* more if it is high where the window opens. The step's window opens 100 ms after its trip, which
* leaves room for a trip on the first crests of the restore phase. The means are taken over one
* period at the end of each restore phase, the one that follows the step's last release and the
* one that follows the rst_n release. Every measure is preset far out of range and checked.
.save v(out) v(half) v(xdut.xrecover.fire)
.csparam supply = {vdd}
.csparam step_at = {step_at}
.csparam reset_at = {reset_at}
.csparam restore_length = {restore_length}
.csparam period = {period}
.control
let stop = reset_at + restore_length + period
tran 10u $&stop 0 100u
linearize v(out) v(half) v(xdut.xrecover.fire)
let fire = v(xdut.xrecover.fire)/supply
let offset = v(out) - v(half)

let high = fire gt 0.5
let points = length(high)
let rises = (high[1, points - 1] - high[0, points - 2]) gt 0.5
let falls = (high[0, points - 2] - high[1, points - 1]) gt 0.5
let later = time[1, points - 1]
let before_reset = (later gt step_at) * (later lt reset_at - 300u)
let trip = vecmin(later*rises*before_reset + 1e9*(1 - rises*before_reset))
let release = vecmax(later*falls*before_reset)
if trip > reset_at | release < trip
  echo "error: the step did not trip recover and release it before the rst_n pulse"
else
  let step_window = trip + 100m
  let high_at_step = -1
  meas tran high_at_step find fire at=$&step_window
  let reset_window = reset_at + 1u
  let high_at_reset = -1
  meas tran high_at_reset find fire at=$&reset_window
  let step_start = release + restore_length
  let step_stop = step_start + period
  let mean_after_step = 1e9
  meas tran mean_after_step avg offset from=$&step_start to=$&step_stop
  let reset_start = reset_at + restore_length
  let reset_stop = reset_start + period
  let mean_after_reset = 1e9
  meas tran mean_after_reset avg offset from=$&reset_start to=$&reset_stop

  if high_at_step < 0 | high_at_reset < 0 | abs(mean_after_step) > 1e8 | abs(mean_after_reset) > 1e8
    echo "error: a measure failed"
  else
    let fires_after_step = mean(rises*(later gt step_window))*length(rises) + (high_at_step gt 0.5)
    let fires_after_reset = mean(rises*(later gt reset_window))*length(rises) + (high_at_reset gt 0.5)
    let trip_ms = 1e3*trip
    let release_ms = 1e3*release
    let mean_after_step_mv = 1e3*mean_after_step
    let mean_after_reset_mv = 1e3*mean_after_reset
    let means = vector(2)
    let means[0] = abs(mean_after_step_mv)
    let means[1] = abs(mean_after_reset_mv)
    let restore_mean_mv = vecmax(means)
    print fires_after_step fires_after_reset trip_ms release_ms
    print mean_after_step_mv mean_after_reset_mv restore_mean_mv
  end
end
.endc
.end
