* SUPPLY AND REFERENCE
* the inverters and iref have supplies of their own, so i(vdd) is the channel's alone
vdd vdd 0 pwl(0 0 20u {vdd})
vlogic logic 0 pwl(0 0 20u {vdd})
vrefsupply refsupply 0 pwl(0 0 20u {vdd})
iref refsupply iref pwl(0 0 20u 1u)
rref refsupply iref 100meg
vhalf half 0 pwl(0 0 20u {vdd/2})

* SOLVER
* as for the whole top: the charge error on p and n and trapezoidal ringing need these settings
.option method=gear reltol=1e-4

* CONTROL PINS
* The register's outputs are driven through kit inverters with real edges, so a bench that needs
* the register's state and not its frames skips the frames' short steps. Each deck drives
* modesrc, settlesrc, shortsrc, injectsrc and monitorsrc.
xmode1 modesrc 0 0 logic logic modeb sky130_fd_sc_hd__inv_1
xmode2 modeb 0 0 logic logic mode sky130_fd_sc_hd__inv_1
xsettle1 settlesrc 0 0 logic logic settleb sky130_fd_sc_hd__inv_1
xsettle2 settleb 0 0 logic logic settle sky130_fd_sc_hd__inv_1
xshort1 shortsrc 0 0 logic logic shortb sky130_fd_sc_hd__inv_1
xshort2 shortb 0 0 logic logic short_en sky130_fd_sc_hd__inv_1
xinject1 injectsrc 0 0 logic logic injectb sky130_fd_sc_hd__inv_1
xinject2 injectb 0 0 logic logic inject_en sky130_fd_sc_hd__inv_1
xmonitor1 monitorsrc 0 0 logic logic monitorb sky130_fd_sc_hd__inv_1
xmonitor2 monitorb 0 0 logic logic monitor_en sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xdut inp inn out out atb iref mode settle short_en inject_en monitor_en vdd 0 channel

* LOAD
rl out half 22k
cl out half 13.5p
