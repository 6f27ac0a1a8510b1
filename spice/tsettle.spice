.subckt tsettle a b en vcm vdd vss
* CONTROL
* The switches close at once but open 17 to 55 us after en falls. Settle forces the low-power
* currents in the channel's distributor, so the op-amp must reach its wide-band bias with the loop
* still closed, or out takes about 101 times the shift of its offset. The slow edge is a stack of long
* lvt devices on vcm discharging xcdelay, and two inverters square it up for the switches.
xd1 enx en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd2 enx en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xd3 ens enx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd4 ens enx dx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xd5a dx vcm dy1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd5b dy1 vcm dy2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd5c dy2 vcm dy3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd5d dy3 vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcdelay ens vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xpi enb ens vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xni enb ens vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpd enlate enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnd enlate enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* SERIES SWITCHES
* PMOS alone, in a well on vcm, so the junctions on a stay at zero bias and leak nothing into p or n
* The a-side device is four 1 um fingers whose a-side diffusions are two shared strips, so its
* junction on p or n, whose noise lands on the input, is no larger than one 2 um device's.
xs1a a enb mid vcm sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.145 ad=0.14 ps=1.29 pd=1.28
xs1b a enb mid vcm sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.145 ad=0.14 ps=1.29 pd=1.28
xs1c a enb mid vcm sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.145 ad=0.14 ps=1.29 pd=1.28
xs1d a enb mid vcm sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.145 ad=0.14 ps=1.29 pd=1.28
* The b side is a transmission gate with its bodies on the rails, because b is out on the
* feedback side and swings 0.5 V about vcm while the switch is open. A diffusion there in the vcm
* well forward-biases at the crest and pumps charge into vcm at 85 C.
xs2n mid enlate b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xs2p mid enb b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58

* MID NODE CLAMP
xs3 mid enlate vcm vcm sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
cwmid mid vss 2f
.ends
