Start-up of the element's bias after power-up and after a supply step, whole channel with its register held
* MODELS AND CELLS
.include ../spice/biopreamp.spice

* SUPPLY AND REFERENCE
* Every supply ramps up at power-up and steps from vdd to 1.98 V over 10 us at 3 ms. At a
* corner on 1.98 V the step is none.
.param vstep=1.98
vdd vdd 0 pwl(0 0 20u {vdd} 3m {vdd} 3.01m {vstep})
vlogic logic 0 pwl(0 0 20u {vdd} 3m {vdd} 3.01m {vstep})
vrefsupply refsupply 0 pwl(0 0 20u {vdd} 3m {vdd} 3.01m {vstep})
iref refsupply iref pwl(0 0 20u 1u)
rref refsupply iref 100meg
vhalf half 0 pwl(0 0 20u {vdd/2} 3m {vdd/2} 3.01m {vstep/2})

* SOLVER
* as for the whole top: the charge error on p and n and trapezoidal ringing need these settings
.option method=gear reltol=1e-4

* CONTROL PINS
* The register is held, its outputs driven through kit inverters with real edges from the logic
* supply, which steps with vdd.
xmode1 modesrc 0 0 logic logic modeb sky130_fd_sc_hd__inv_1
xmode2 modeb 0 0 logic logic mode sky130_fd_sc_hd__inv_1
xsettle1 settlesrc 0 0 logic logic settleb sky130_fd_sc_hd__inv_1
xsettle2 settleb 0 0 logic logic settle sky130_fd_sc_hd__inv_1
xshort1 low 0 0 logic logic shortb sky130_fd_sc_hd__inv_1
xshort2 shortb 0 0 logic logic short_en sky130_fd_sc_hd__inv_1
xinject1 low 0 0 logic logic injectb sky130_fd_sc_hd__inv_1
xinject2 injectb 0 0 logic logic inject_en sky130_fd_sc_hd__inv_1
xmonitor1 low 0 0 logic logic monitorb sky130_fd_sc_hd__inv_1
xmonitor2 monitorb 0 0 logic logic monitor_en sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xdut inp inn out out atb iref mode settle short_en inject_en monitor_en vdd 0 channel

* LOAD
rl out half 22k
cl out half 13.5p

* LOGIC INPUTS
* rst_n is low for 200 us at power-up and again 100 us after the step, as the SoC pulses it. The
* register's settle output follows rst_n, so it is driven here in its place.
vlow low 0 0
vmodesrc modesrc 0 pwl(0 0 20u {mode*vdd} 3m {mode*vdd} 3.01m {mode*vstep})
vsettlesrc settlesrc 0 pwl(0 0 20u {vdd} 220u {vdd} 220.001u 0 3.11m 0 3.110001m {vstep}
+ 3.31m {vstep} 3.310001m 0)

* ELECTRODES
rep half inp 10k
cep half inp 47n
ren half inn 10k
cen half inn 47n

* MEASUREMENTS
* The reference node is read 1 ms after each release of rst_n, and 100 us after the step, before
* the second pulse. The gate is printed beside it. Each figure is preset far out of range and
* checked after its meas, since a failed meas keeps the old value.
.save v(xdut.xprbias.ref) v(xdut.vcm) v(xdut.vfb)
.control
tran 1u 4.4m 0 10u
let ref_mv = 1e3*(v(xdut.xprbias.ref) - v(xdut.vcm))
let gate_mv = 1e3*(v(xdut.vfb) - v(xdut.vcm))

let ref_release_mv = 1e9
meas tran ref_release_mv find ref_mv at=1.22m
let gate_release_mv = 1e9
meas tran gate_release_mv find gate_mv at=1.22m
let gate_before_step_mv = 1e9
meas tran gate_before_step_mv find gate_mv at=3m
let ref_after_step_mv = 1e9
meas tran ref_after_step_mv find ref_mv at=3.11m
let ref_step_release_mv = 1e9
meas tran ref_step_release_mv find ref_mv at=4.31m
let gate_step_release_mv = 1e9
meas tran gate_step_release_mv find gate_mv at=4.31m

let found = vector(6)
let found[0] = ref_release_mv
let found[1] = gate_release_mv
let found[2] = gate_before_step_mv
let found[3] = ref_after_step_mv
let found[4] = ref_step_release_mv
let found[5] = gate_step_release_mv
if vecmax(abs(found)) > 1e8
  echo "error: the reference node or the gate was not measured at every time"
else
  let ref_error_mv = abs(ref_release_mv)
  let step_ref_error_mv = abs(ref_step_release_mv)
  print ref_error_mv step_ref_error_mv
  print ref_release_mv gate_release_mv gate_before_step_mv ref_after_step_mv
  print ref_step_release_mv gate_step_release_mv
end
.endc
.end
