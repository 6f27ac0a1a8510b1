.subckt bias iref vcp vpf vcm vwh vwl vch vcl rg vdd vss
* REFERENCE MIRROR
* wide-swing cascode, 200k puts the cascode sources 0.2 V up; 1 uA in, 0.5 uA units out
xrr iref rg vss sky130_fd_pr__res_high_po_0p35 l=200
xmr0 rg iref rx vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmr1 rx rg vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
cwir iref vss 20f

* FIXED UNITS
* three units a branch; the lines that follow the mode pin come from each channel's distributor
xu2a vcp rg iref vdd vdd vss biasunit
xu2b vcp rg iref vdd vdd vss biasunit
xu2c vcp rg iref vdd vdd vss biasunit
xu4a vpf rg iref vdd vdd vss biasunit
xu4b vpf rg iref vdd vdd vss biasunit
xu4c vpf rg iref vdd vdd vss biasunit

* PMOS CASCODE BIAS
* 140k keeps about 0.2 V across the mirror. The diode runs at the geometric mean of the two modes'
* current densities, so the mirror and its cascode share the error of either mode.
xrcp vdd tp vss sky130_fd_pr__res_high_po_0p35 l=140
xmcp vcp vcp tp vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=2 as=32.48 ad=32.48 ps=224.6 pd=224.6

* FIXED PMOS BRANCH
xmpf vpf vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* VCM AND RECOVERY WINDOW DIVIDER
* 22 units of 100k; the window edges vwh and vwl sit 9 units either side of vcm, and the
* common-mode watch's edges vch and vcl 2 units
xrd1 vdd d1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd2 d1 vwh vss sky130_fd_pr__res_high_po_0p35 l=100
xrd3 vwh d3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd4 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd7 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd8 d7 d8 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd9 d8 vch vss sky130_fd_pr__res_high_po_0p35 l=100
xrd10 vch d10 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd11 d10 vcm vss sky130_fd_pr__res_high_po_0p35 l=100
xrd12 vcm d12 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd13 d12 vcl vss sky130_fd_pr__res_high_po_0p35 l=100
xrd14 vcl d14 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd15 d14 d15 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd16 d15 d16 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd17 d16 d17 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd18 d17 d18 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd19 d18 d19 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd20 d19 vwl vss sky130_fd_pr__res_high_po_0p35 l=100
xrd21 vwl d21 vss sky130_fd_pr__res_high_po_0p35 l=100
xrd22 d21 vss vss sky130_fd_pr__res_high_po_0p35 l=100

* DECOUPLING
* vcm feeds the wells, the T-switch mid nodes and the reference capacitors
xccm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xccm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends

.subckt biasunit out gn gc en vdd vss
xmn x gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc y gc x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xms out en y vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
