.subckt tgate a b en vdd vss
* CONTROL
xpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* PASS DEVICES
* lvt on both sides; 380 Ohm at mid-supply at ss_cold and 1.62 V, where body effect weakens the NMOS
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 as=13.92 ad=13.92 ps=96.58 pd=96.58
.ends

.subckt tgate_n a b en vdd vss
* CONTROL
xpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* PASS DEVICES
* closed while en is low
xn a enb b vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
xp a en b vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 as=13.92 ad=13.92 ps=96.58 pd=96.58
.ends

.subckt tgate_bus a b en vdd vss
* CONTROL
xpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* PASS DEVICES
* Narrow and long, because another block may hold atb at a rail while the gate is off, and a wide
* lvt gate then leaks microamps at 85 C into vcm. It drives only the test unit or the tester's
* high-impedance input, so tens of kOhm on are enough.
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends
