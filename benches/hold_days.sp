Output operating point of the channel a day after the settle pulse, logic idle
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.include recover_idle.inc

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
iref vdd iref 1u
rref vdd iref 100meg

* LOGIC INPUTS
* Settle is asserted at the operating point, so the run starts where a settle pulse leaves p, n,
* out and prbias, and it is released at 200 us. The register is left out and its outputs held.
vlow low 0 0
vmodesrc modesrc 0 {mode*vdd}
vsettlesrc settlesrc 0 pwl(0 {vdd} 200u {vdd} 201u 0)
xmode1 modesrc 0 0 vdd vdd modeb sky130_fd_sc_hd__inv_1
xmode2 modeb 0 0 vdd vdd mode sky130_fd_sc_hd__inv_1
xsettle1 settlesrc 0 0 vdd vdd settleb sky130_fd_sc_hd__inv_1
xsettle2 settleb 0 0 vdd vdd settle sky130_fd_sc_hd__inv_1
xshort1 low 0 0 vdd vdd shortb sky130_fd_sc_hd__inv_1
xshort2 shortb 0 0 vdd vdd short_en sky130_fd_sc_hd__inv_1
xinject1 low 0 0 vdd vdd injectb sky130_fd_sc_hd__inv_1
xinject2 injectb 0 0 vdd vdd inject_en sky130_fd_sc_hd__inv_1
xmonitor1 low 0 0 vdd vdd monitorb sky130_fd_sc_hd__inv_1
xmonitor2 monitorb 0 0 vdd vdd monitor_en sky130_fd_sc_hd__inv_1

* ELECTRODES
rep half inp 10k
cep half inp 47n
ren half inn 10k
cen half inn 47n

* DEVICE UNDER TEST
xdut inp inn out out atb iref mode settle short_en inject_en monitor_en vdd 0 channel

* LOAD
rl out half 22k
cl out half 13.5p
ratb atb half 1meg

* SOLVER
* p and n float on femtoamperes for a day, far below the default abstol, and every step leaves its
* residual current on them. At the release the trapezoidal rule rang in some samples and the step
* collapsed in the distributor's mode gate or the settle switches' delay stack. An xmu below one
* half damps that ringing. Gear and a vntol of 1e-9, as in the 120 s records, stopped at the
* release too. ngspice's smallest step is 1e-11 of the largest, and the release needs steps of
* 6e-11 s: with a 10 s largest step the run at 27 C in wide-band mode stopped there, so the
* largest step is 1 s.
.option reltol=1e-4 abstol=1e-15 xmu=0.3

* STEP GUIDE
* breakpoints every 40 us from the release to 2 ms, while the settle switches open
vguide guide 0 pulse(0 1 200u 10u 10u 10u 40u 45)

* MEASUREMENTS
* The stop is 1e5 s, about ten times the longest time constant on p and n at 27 C (30 pF on a few
* femtosiemens). out_drift_mv is out's whole movement over the last tenth and out_mean_shift_mv
* the change of its mean from the tenth before, which show whether the end state still moves.
* Each figure is preset far out of range and checked after its meas.
.save v(out) v(half) v(xdut.p) v(xdut.vcm) v(xdut.vfb)
.control
tran 10u 1e5 0 1
let offset_mv = 1e3*(v(out) - v(half))
let p_mv = 1e3*(v(xdut.p) - v(xdut.vcm))
let gate_mv = 1e3*(v(xdut.vfb) - v(xdut.vcm))

let signed_end_mv = 1e9
meas tran signed_end_mv find offset_mv at=1e5
let p_end_signed_mv = 1e9
meas tran p_end_signed_mv find p_mv at=1e5
let gate_end_mv = 1e9
meas tran gate_end_mv find gate_mv at=1e5
let out_drift_mv = 1e9
meas tran out_drift_mv pp offset_mv from=9e4 to=1e5
let mean_last_mv = 1e9
meas tran mean_last_mv avg offset_mv from=9e4 to=1e5
let mean_before_mv = 1e9
meas tran mean_before_mv avg offset_mv from=8e4 to=9e4
let out_end_mv = abs(signed_end_mv)
let p_end_mv = abs(p_end_signed_mv)
let out_mean_shift_mv = abs(mean_last_mv - mean_before_mv)

* a run cut short leaves pp and avg at zero, so the last time point is checked too
let check = vector(7)
let check[0] = out_end_mv
let check[1] = p_end_mv
let check[2] = abs(gate_end_mv)
let check[3] = out_drift_mv
let check[4] = abs(mean_last_mv)
let check[5] = abs(mean_before_mv)
let check[6] = 1e9*(time[length(time) - 1] lt 1e5)
if vecmax(check) > 1e8
  echo "error: a figure was not measured"
else
  print out_end_mv p_end_mv gate_end_mv out_drift_mv out_mean_shift_mv
end
let steps = length(time)
print steps
.endc
.end
