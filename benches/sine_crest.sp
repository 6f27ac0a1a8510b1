Overload detector under a 5 mV-peak 40 Hz differential sine whose settle release falls on a crest, whole channel
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.include channel_held.inc

* TIMING
* the first positive crest of the sine falls at 6.25 ms
.param release_at=6.25m
.param restore_length=140m
.param period=25m

* LOGIC INPUTS
vmodesrc modesrc 0 pwl(0 0 20u {mode*vdd})
* The register is held: its settle output follows rst_n, released at release_at.
vsettlesrc settlesrc 0 pwl(0 {vdd} {release_at} {vdd} {release_at + 1n} 0)
vshortsrc shortsrc 0 0
vinjectsrc injectsrc 0 0
vmonitorsrc monitorsrc 0 0

* ELECTRODES
* 5 mV peak differential from the start, on the common mode
vp ep half sin(0 2.5m 40)
vn en half sin(0 -2.5m 40)
rep ep inp 10k
cep ep inp 47n
ren en inn 10k
cen en inn 47n

* MEASUREMENTS
* The release stores the crest on Cin. Fires are counted from the release through the restore
* phase and two periods after it, where the stored crest would otherwise trip recover on every
* trough. A fire counts when it is high at some time in that window.
.save v(xdut.xrecover.fire)
.csparam supply = {vdd}
.csparam release_at = {release_at}
.csparam restore_length = {restore_length}
.csparam period = {period}
.control
let stop = release_at + restore_length + 2*period
tran 10u $&stop 0 100u
linearize v(xdut.xrecover.fire)
let fire = v(xdut.xrecover.fire)/supply

let window = release_at + 1u
let high_at_release = -1
meas tran high_at_release find fire at=$&window
if high_at_release < 0
  echo "error: fire was not measured at the release"
else
  let high = fire gt 0.5
  let points = length(high)
  let rises = (high[1, points - 1] - high[0, points - 2]) gt 0.5
  let later = time[1, points - 1]
  let recover_fires = mean(rises*(later gt window))*length(rises) + (high_at_release gt 0.5)
  print recover_fires
end
.endc
.end
