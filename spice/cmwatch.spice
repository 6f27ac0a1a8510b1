.subckt cmwatch p n vch vcl vbr trip vdd vss
* BIAS
* vbr is the gate of the 1 uA reference mirror in the bias block; each 0.5/8 um NMOS unit and
* each PMOS unit on pb carries about 60 nA, as in recover.
xbn1a tailh vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbn1b tailh vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbn2 triphi vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbn3 pb vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xbp0 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp1a taill pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp1b taill pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbp2 triplo pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* QUALIFY CURRENT
* 60 nA into a 8/1 um diode, copied by a 0.42/16 um device, about 0.2 nA
xbn4 qd vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xqd qd qd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* HIGH EDGE
* vch sits 2/22 of vdd above vcm. The p and n devices share one side of an NMOS pair, so that side
* carries the pair's current once their common mode passes vch; p and n see only gates, so no
* junction or leakage reaches them, and each carries the same gate load, so CMRR keeps its balance.
xh1p ph p tailh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xh1n ph n tailh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xh2a qh vch tailh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xh2b qh vch tailh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xh3 ph ph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xh4 triphi ph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xh5 qh qh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* LOW EDGE
* vcl sits as far below vcm; lvt PMOS in a well on their own tail, so the pair keeps its tail
* headroom at 1.62 V and -40 C
xl1p ql p taill taill sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl1n ql n taill taill sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2a pl vcl taill taill sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2b pl vcl taill taill sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl3 pl pl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl4 triplo pl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl5 ql ql vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* EDGE INVERTERS
xeh1 trbh triphi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xeh2 trbh triphi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xel1 trbl triplo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xel2 trbl triplo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* QUALIFY
* A common-mode excursion must last 8 to 30 ms before it trips, so mains common mode above the
* edge, which crosses it for at most half of each 20 ms period, never settles the channel. Each
* edge charges its own capacitor with the 0.2 nA source while it is crossed, and a crossing
* that ends empties it at once.
xqh1 qhs qd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
xqh2 qualh trbh qhs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xqh3 qualh trbh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xql1 qls qd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
xql2 quall trbl qls vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xql3 quall trbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* PMOS in accumulation, their wells at vss, as recover's hold capacitor; two a side hold the
* qualify time at 8 ms or more at ff_hot, where the 0.42 um copy runs fastest
xcqh1 vss qualh vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcqh2 vss qualh vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcql1 vss quall vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcql2 vss quall vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* OUTPUT
xor qualh quall vss vss vdd vdd trip sky130_fd_sc_hd__or2_1

* WIRE LOAD ESTIMATES
cwqh qualh vss 2f
cwql quall vss 2f
.ends
