.subckt recover out settle_in vwh vwl vbr mode trip settle vdd vss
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
xbn5 edtail vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbp3 edhead pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp4 sthead pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* TIMER REFERENCE
* Sixteen units of the reference mirror's own 4/4 um device in series carry 1/16 of iref, and the
* sink below copies three parallel units of its own geometry, so every ratio is one of like
* devices. The 0.5/8 um units above, mirrored straight onto a long sink, moved the hold 1.35 times
* from ff to ss, through the kit's size bins.
xtn1 tp vbr t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn2 t1 vbr t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn3 t2 vbr t3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn4 t3 vbr t4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn5 t4 vbr t5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn6 t5 vbr t6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn7 t6 vbr t7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn8 t7 vbr t8 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn9 t8 vbr t9 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn10 t9 vbr t10 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn11 t10 vbr t11 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn12 t11 vbr t12 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn13 t12 vbr t13 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn14 t13 vbr t14 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn15 t14 vbr t15 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtn16 t15 vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtp1 tp tp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtp2 sg tp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsd1 sg sg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsd2 sg sg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsd3 sg sg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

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

* MODE EDGE
* A change of the mode pin trips recover as an overload does, so the channel settles at the new
* bias. modedb follows mode inverted through a starved inverter, 1 to 2 us late, and the XNOR is
* high while the two agree.
xe1 modedb mode edhead vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xe2 modedb mode edtail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcedge vss modedb vss vss sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xe3 mode modedb vss vss vdd vdd edge sky130_fd_sc_hd__xnor2_1

* TRIP STRETCHER
* Any trip holds the pull-up on for its own length and about 4 us more, so the hold capacitor
* fills to vdd however short the trip. A trip in the channel lasts about 1 us, until settle pulls
* out back, and pull-ups driven by the trip alone filled hold only partway on a marginal crossing.
* stretchb falls at once and rises on 60 nA into xcstretch. trip takes further sources; tie it to
* vss when unused.
* A cross-coupled latch here flipped by itself on the solver's 10 us steps at ss_cold, since
* either state solves a step that long, and the channel then fired after every release.
* settle_in blocks every trip, because the mode edge at power-up started a 2.8 ms hold that
* outlasted the SoC's rst_n pulse.
xt1 triphi triplo edge trip vss vss vdd vdd set sky130_fd_sc_hd__or4_1
xt2 settle_in set vss vss vdd vdd setq sky130_fd_sc_hd__and2b_1
xt3 stretchb setq sthead vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xt4 stretchb setq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcstretch vss stretchb vss vss sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
xt5 stretchb vss vss vdd vdd fillb sky130_fd_sc_hd__buf_1

* HOLD
* hold rests at vss. The stretcher fills the hold capacitor through xd1, and the sink then empties it
* at 1.9 nA (62.5 nA over 33), so fire stays high for 3.2 to 4.2 ms after the last trip. A 2 ms
* pacemaker pulse trips only at its leading edge, and the hold must outlast its trailing edge by
* twice the electrodes' 0.47 ms. xd1 is 1 um long because at 0.15 um its leakage when off
* outweighs the sink at ff_hot. Once hold is below the threshold the long xk1 pins it to vss, so
* the slow ramp crosses the threshold only once. Every node that rests high is a gate output: a
* stretcher resting high on nanoamperes is pulled low by the solver's gmin stepping and flips the
* settle switches on the way, so the channel's operating point does not converge. stretchb and
* modedb rest high on 60 nA, ahead of hold, which the operating-point benches hold at vss.
xd1 hold fillb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs1 hold sg s1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs2 s1 sg s2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3 s2 sg s3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4 s3 sg s4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs5 s4 sg s5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs6 s5 sg s6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs7 s6 sg s7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs8 s7 sg s8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs9 s8 sg s9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs10 s9 sg s10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs11 s10 sg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
* a PMOS in accumulation, its well at vss: the MIM's 11% cap corners moved the hold 1.28 times
xchold1 vss hold vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xchold2 vss hold vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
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
