.subckt recover out settle_in vwh vwl vbr settle vdd vss
* BIAS
* vbr is the gate of the 1 uA reference mirror in the bias block, so every current here follows
* iref. Each NMOS unit carries about 60 nA, and so does each PMOS unit on pb.
xbn1a tailh vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbn1b tailh vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbn2 triphi vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbn3 pb vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbp0 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp1a taill pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp1b taill pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp2 triplo pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* HIGH EDGE
* vwh sits 9/22 of vdd above vcm, near vdd, so the pair is NMOS. The out side's current is
* mirrored onto triphi against one unit, half the tail, so triphi rises where the pair balances
* whatever the threshold of the next stage. The diode on the vwh side keeps the drains alike.
xh1 ph out tailh vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xh2 qh vwh tailh vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xh3 ph ph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xh4 triphi ph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xh5 qh qh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* LOW EDGE
* vwl sits as far below vcm, near vss, so the pair is PMOS, in a well on its own tail. Here the
* vwl side's current is mirrored onto triplo, so triplo rises when that side starves.
xl1 ql out taill taill sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl2 pl vwl taill taill sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl3 pl pl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl4 triplo pl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl5 ql ql vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* EDGE INVERTERS
* minimum gates: triphi and triplo swing rail to rail, so they draw no current at rest
xeh1 trbh triphi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xeh2 trbh triphi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xel1 trbl triplo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xel2 trbl triplo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* HOLD
* hold rests at vss. Either edge fills xchold at once through xd1 or xd2; afterwards the sink
* empties it at about 2.5 nA through eight long devices in series, and fire stays high until
* hold falls through the threshold of xi1, 2 to 4.5 ms after the last trip. That is over four
* times the 0.47 ms of the electrodes' 10 kOhm and 47 nF. A 2 ms pacemaker pulse trips only its
* leading edge, so at tt and ff_hot the switches open just after its trailing edge, too early:
* the pace_large row is open for that. Once hold is below the threshold the long xk1 pins it to
* vss, so the slow ramp crosses the threshold only once; xd1 and xd2 overpower it. They are 1 um
* long because at 0.15 um their leakage when off outweighs the sink at ff_hot, and hold then
* never empties. Every node here that rests high is an inverter output: a stretcher resting high
* on nanoamperes, as a first cut had, is pulled low by the solver's gmin stepping and flips the
* settle switches on the way, so the channel's operating point did not converge.
xd1 hold trbh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd2 hold trbl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs1 hold vbr s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs2 s1 vbr s2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3 s2 vbr s3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4 s3 vbr s4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs5 s4 vbr s5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs6 s5 vbr s6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs7 s6 vbr s7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs8 s7 vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xi1p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi1n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xk1 hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi2p fire holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi2n fire holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* OUTPUT
xo1 settle_in fire vss vss vdd vdd settle sky130_fd_sc_hd__or2_1

* WIRE LOAD ESTIMATES
cwhold hold vss 5f
cwfire fire vss 2f
.ends
