.subckt restore n out p vcm settle vbr vdd vss
* BIAS
* sixteen of the reference mirror's own 4/4 um devices in series carry 62.5 nA, as in recover
xt_1 pb vbr t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_2 t1 vbr t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_3 t2 vbr t3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_4 t3 vbr t4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_5 t4 vbr t5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_6 t5 vbr t6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_7 t6 vbr t7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_8 t7 vbr t8 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_9 t8 vbr t9 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_10 t9 vbr t10 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_11 t10 vbr t11 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_12 t11 vbr t12 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_13 t12 vbr t13 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_14 t13 vbr t14 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_15 t14 vbr t15 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xt_16 t15 vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnb1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnb2 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58

* REPLICAS
* Each element gate is reset during settle to a replica held at 21 nA with its source on vcm, so
* the phase starts from one current at every corner. The replicas' currents enter and leave vcm,
* and only their difference, under a nanoampere, reaches the divider. 21 nA charges the gates in
* about 90 us, inside the 200 us of the shortest settle pulse.
xfn_1 gnr pb fn1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfn_2 fn1 pb fn2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfn_3 fn2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrn gnr gnr vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xfp_1 gpr nb fp1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xfp_2 fp1 nb fp2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xfp_3 fp2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xrp gpr gpr vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58

* RAMP CURRENTS
* 62.5 nA is divided by 96 twice, by six parallel units over sixteen in series of one 0.42/20 um
* device, to about 8 pA a gate. The gn sink and the gp copy are twin stacks on one diode. The
* gp mirror is standard-Vt because an lvt device's off current at 85 C is as large as 8 pA, which
* doubled the gp ramp at ff_hot.
xr1 d1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd1_1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd1_2 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd1_3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd1_4 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd1_5 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd1_6 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_1 d2 d1 s11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_2 s11 d1 s12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_3 s12 d1 s13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_4 s13 d1 s14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_5 s14 d1 s15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_6 s15 d1 s16 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_7 s16 d1 s17 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_8 s17 d1 s18 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_9 s18 d1 s19 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_10 s19 d1 s110 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_11 s110 d1 s111 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_12 s111 d1 s112 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_13 s112 d1 s113 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_14 s113 d1 s114 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_15 s114 d1 s115 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1_16 s115 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd2_1 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd2_2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd2_3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd2_4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd2_5 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd2_6 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr2_1 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr2_2 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr2_3 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr2_4 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr2_5 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr2_6 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd3_1 d3 d3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd3_2 d3 d3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd3_3 d3 d3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd3_4 d3 d3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd3_5 d3 d3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xd3_6 d3 d3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_1 gn d3 s31 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_2 s31 d3 s32 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_3 s32 d3 s33 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_4 s33 d3 s34 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_5 s34 d3 s35 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_6 s35 d3 s36 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_7 s36 d3 s37 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_8 s37 d3 s38 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_9 s38 d3 s39 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_10 s39 d3 s310 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_11 s310 d3 s311 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_12 s311 d3 s312 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_13 s312 d3 s313 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_14 s313 d3 s314 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_15 s314 d3 s315 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3_16 s315 d3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_1 m1 d3 s41 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_2 s41 d3 s42 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_3 s42 d3 s43 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_4 s43 d3 s44 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_5 s44 d3 s45 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_6 s45 d3 s46 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_7 s46 d3 s47 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_8 s47 d3 s48 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_9 s48 d3 s49 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_10 s49 d3 s410 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_11 s410 d3 s411 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_12 s411 d3 s412 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_13 s412 d3 s413 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_14 s413 d3 s414 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_15 s414 d3 s415 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs4_16 s415 d3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xm1 m1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xm2 gp m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

* GATE RESET AND RAMP
* After the release gn falls and gp rises at 6 to 9 V/s. The small-signal corner across Cf falls
* from 5 kHz at the release through 1 to 3 Hz at 40 ms to below 0.01 Hz at 70 ms, at tt, ss_cold
* and ff_hot. On a 0.5 V swing the elements still conduct at the crests until the gates have moved
* about 0.7 V, 100 ms after the release at tt, 130 ms at ss_cold and 55 ms at ff_hot, which sets
* the phase's length. The mean that the phase leaves is set by how closely the two elements let
* go together, so gp's capacitor is 6% smaller than gn's: equal ones left out's mean 14 to 19 mV
* low at tt.
xi1 settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi2 settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xwn gn settleb gnr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xwp gp settle gpr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcgp gp vdd sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* ISOLATORS
* The elements' diffusions face the rails, and at 85 C an n+ junction there leaks 0.2 pA, which
* on n or p would move out by hundreds of millivolts. So the elements reach n and p through lvt
* devices in a well on vcm, on while gn is above about 0.45 V and off once the phase is over. The
* long, weak PMOS sets the inverter's threshold low and limits its current while gn passes it.
xa1 ag gn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xa2 ag gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xan n ag xn vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.122 ad=0.122 ps=1.0 pd=1.0
xap p ag xp vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.122 ad=0.122 ps=1.0 pd=1.0

* ELEMENTS
* An NMOS and a PMOS in parallel across Cf, and a copy from p to vcm that keeps the two inputs
* balanced while the phase runs. Each conducts exponentially on the half-wave on which out is its
* source, so the pair is odd about zero and brings the mean of out to the signal's mean whatever
* the swing; a single device rectifies. The out-side diffusions face the rails, so none of them
* forward-biases at a crest.
xen xn gn out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 as=0.122 ad=0.122 ps=1.0 pd=1.0
xep xn gp out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.122 ad=0.122 ps=1.0 pd=1.0
xen2 xp gn vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 as=0.122 ad=0.122 ps=1.0 pd=1.0
xep2 xp gp vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.122 ad=0.122 ps=1.0 pd=1.0

* WIRE LOAD ESTIMATES
cwgn gn vss 5f
cwgp gp vss 5f
cwxn xn vss 1f
cwxp xp vss 1f
.ends
