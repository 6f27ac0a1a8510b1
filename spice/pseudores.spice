.subckt pseudores a b gate well vdd
* A SIDE
* The gate comes from prbias, which sets this device's current to a tenth of a reference
* junction's leakage, so the element tracks the junctions it must overcome at every corner.
* The a-side diffusion is the minimum contacted one, because its junction adds to those on p or n.
xma a gate x well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.122 ad=0.122 ps=1.0 pd=1.0

* ISOLATOR ON THE B SIDE
* Off, in a well of its own tied to b, so no junction on b is ever forward-biased. Its x-side
* junction is the element's other half: it passes the saturation current of one minimum
* diffusion when b rises above x, and follows b down when b falls.
xmb x vdd b b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.122 ad=0.122 ps=1.0 pd=1.0

* WIRE LOAD ESTIMATE
cwx x well 0.5f
.ends

.subckt prbias vcm gate vbr vdd vss
* REFERENCE JUNCTION
* two diffusions in a well on vdd, reverse-biased, with 4.2 um of field edge between them
xjr ref vdd ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.122 ad=0.122 ps=2.52 pd=2.52

* REPLICA
* Twenty elements' a-side devices in one, from ref to ground. The amplifier holds ref on vcm, so
* the replica sits where the elements do and takes exactly the junction's leakage. When hot that
* puts the gate some 0.3 V above vcm, which no diode-connected replica could reach.
xmr ref gate vss vcm sky130_fd_pr__pfet_01v8_lvt w=8.4 l=4 as=2.44 ad=2.44 ps=20 pd=20

* AMPLIFIER
* ref integrates the difference, so the loop needs no compensation; the nanoampere tail from the
* reference mirror keeps the gate node faster than ref at every corner
xo1 o1 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xo2 gate ref tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xot tail vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xo3 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xo4 gate o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
