* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
iref vdd iref 1u
rref vdd iref 100meg

* CONTROL PINS
* held through kit inverters at normal mode with settle open, since the register holds still here
vlow low 0 0
vmodesrc modesrc 0 {mode_level*vdd}
xmode1 modesrc 0 0 vdd vdd modeb sky130_fd_sc_hd__inv_1
xmode2 modeb 0 0 vdd vdd mode sky130_fd_sc_hd__inv_1
xsettle1 settlesrc 0 0 vdd vdd settleb sky130_fd_sc_hd__inv_1
xsettle2 settleb 0 0 vdd vdd settle sky130_fd_sc_hd__inv_1
vsettlesrc settlesrc 0 {settle_level*vdd}
xshort1 low 0 0 vdd vdd shortb sky130_fd_sc_hd__inv_1
xshort2 shortb 0 0 vdd vdd short_en sky130_fd_sc_hd__inv_1
xinject1 low 0 0 vdd vdd injectb sky130_fd_sc_hd__inv_1
xinject2 injectb 0 0 vdd vdd inject_en sky130_fd_sc_hd__inv_1
xmonitor1 low 0 0 vdd vdd monitorb sky130_fd_sc_hd__inv_1
xmonitor2 monitorb 0 0 vdd vdd monitor_en sky130_fd_sc_hd__inv_1

* LOAD
rl out half 22k
cl out half 13.5p
ratb atb half 1meg
.include restore_idle.inc
