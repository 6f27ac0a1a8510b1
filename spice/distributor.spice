.subckt distributor iref rg vpf vcm mode settle vbp vbn vcn vabp vabn vdd vss
* MODE GATE
* Settle forces the low-power currents. The settle loop has unity feedback through the switch and
* the input capacitance, and only the lower gain-bandwidth keeps it stable (61.3 degrees at
* ss_cold_rc_low, against 45.5 with the wide-band currents). Each channel has its own
* distributor, so a settle in one channel never moves another's op-amp. The settle switches open
* tens of microseconds after settle falls, once the wide-band currents are back.
xgi1 modeb mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgi2 modeb mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgp1 gx modeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xgp2 wide settle gx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xgn1 wide modeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgn2 wide settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* SCALED UNITS
* three units a branch of the bias block's mirror; wide low opens two, so every op-amp current
* falls by three
xu1a vbp rg iref wide vdd vss scaledunit
xu1b vbp rg iref wide vdd vss scaledunit
xu1c vbp rg iref vdd vdd vss scaledunit
xu3a vabp rg iref wide vdd vss scaledunit
xu3b vabp rg iref wide vdd vss scaledunit
xu3c vabp rg iref vdd vdd vss scaledunit

* TAIL REFERENCE
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58

* CLASS-AB PMOS REPLICA
* own well on the upper device to avoid body effect, which the stack cannot afford at ss_cold
* the same length as the class-AB control devices, so both see the same barrier lowering
xmrpo ap1 ap1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmrabp vabp vabp ap1 ap1 sky130_fd_pr__pfet_01v8_lvt w=96 l=3 as=27.84 ad=27.84 ps=192.6 pd=192.6

* SCALED PMOS BRANCHES
* Each copy of the tail device works into an input-pair device with its gate on vcm, so its drain
* sits where the tail does in both modes. The folded branch carries the small difference of sink
* and pair currents, and the few percent that drain voltage added to these copies moved it by 15%.
xmq4 q4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
xmq4c vbn vcm q4 q4 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmq6 q6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
xmq6c vabn vcm q6 q6 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58

* FIXED PMOS BRANCH
* a copy of the bias block's fixed branch into the NMOS cascode bias
xmq5 rcn vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* SINK REFERENCE
* wide-swing: the two cascode units match xmc1 and xmc2 at the folded-branch current, so the
* reference drain sits at the fold node and the sinks copy it at their own vds
xmbnc1 vbn vcn bnd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmbnc2 vbn vcn bnd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmbn bnd vbn sn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=16 as=13.92 ad=13.92 ps=96.58 pd=96.58
xrbn sn vss vss sky130_fd_pr__res_high_po_0p35 l=50

* NMOS CASCODE BIAS
* The diode matches xmc1 and xmc2 at the folded-branch current in either mode, so the fold nodes
* sit at rcn. 110k carries the fixed branch, 0.165 V of sink headroom, and half a scaled unit,
* which follows the drop across the sinks' degeneration from mode to mode.
xmq7 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmcn vcn vcn rcn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrcn rcn vss vss sky130_fd_pr__res_high_po_0p35 l=110

* CLASS-AB NMOS REPLICA
xmrabn vabn vabn an1 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=3 as=27.84 ad=27.84 ps=192.6 pd=192.6
xmrno an1 an1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends

* a copy of the bias block's biasunit, since signoff serves each block from its own file
.subckt scaledunit out gn gc en vdd vss
xmn x gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc y gc x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xms out en y vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
