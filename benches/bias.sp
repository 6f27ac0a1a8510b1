Tail and output-stage currents of the op-amp in both modes, and their mode ratios
* MODELS AND CELLS
.include ../spice/bias.spice
.include ../spice/distributor.spice
.include ../spice/opamp.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
iref vdd iref 1u
rref vdd iref 100meg

* CONTROL PINS
* settle open; the mode pin is set by the measurement
vmodesrc modesrc 0 {vdd}
xmode1 modesrc 0 0 vdd vdd modeb sky130_fd_sc_hd__inv_1
xmode2 modeb 0 0 vdd vdd mode sky130_fd_sc_hd__inv_1
vlow low 0 0
xsettle1 low 0 0 vdd vdd settleb sky130_fd_sc_hd__inv_1
xsettle2 settleb 0 0 vdd vdd settle sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
* p on vcm and n on out, as the pseudo-resistors hold them at DC
xbias iref vcp vpf vcm vwh vwl vch vcl vbr vdd 0 bias
xlines iref vbr vpf vcm mode settle vbp vbn vcn vabp vabn vdd 0 distributor
xa vcm out out vbp vbn vcn vcp vabp vabn vdd 0 opamp

* LOAD
rl out half 22k
cl out half 13.5p

* MEASUREMENTS
* The devices are told apart by their nets in the netlist that ran, because the extracted op-amp
* renumbers them.
.control
set width=1000
op
show m : id > show_wide.txt
alter vmodesrc dc = 0
op
show m : id > show_low.txt
.endc
.end
