.subckt pseudores a b gate well vdd
* A SIDE
* The gate comes from prbias, which sets this device's current to a fifth of a reference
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

.subckt prbias vcm gate vbr start vdd vss
* REFERENCE JUNCTION
* two diffusions in a well on vdd, reverse-biased, with 4.2 um of field edge between them
xjr ref vdd ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.122 ad=0.122 ps=2.52 pd=2.52

* REPLICA
* Five elements' a-side devices in one, from ref to ground. The amplifier holds ref on vcm, so
* the replica sits where the elements do and takes exactly the junction's leakage; each element
* then passes a fifth of it. When hot that puts the gate some 0.35 V above vcm, which no
* diode-connected replica could reach. The replica's own source junction faces its well on vcm,
* so any offset of ref from vcm draws current from ref: a twenty-element replica, with four times
* the reference junction's edge, railed the gate in a fifth of the mismatch samples at ff_hot.
xmr ref gate vss vcm sky130_fd_pr__pfet_01v8_lvt w=2.1 l=4 as=0.61 ad=0.61 ps=4.78 pd=4.78

* AMPLIFIER
* ref integrates the difference, so the loop needs no compensation; the nanoampere tail from the
* reference mirror keeps the gate node faster than ref at every corner. The pair is 4/4 um and
* the mirror 2/8 um so that the offset, which biases the replica's source junction, stays near
* a millivolt.
xo1 o1 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xo2 gate ref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xot tail vbr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xo3 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xo4 gate o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58

* START-UP
* ref charges only on junction leakage, so from power-up it sits near ground with the gate at vdd.
* While start is high a T-switch ties ref to the gate, and the amplifier as a follower puts both
* near vcm within microseconds. The replica is then stronger than the junction, and the loop closes
* from that side after release. A switch from ref to vcm alone left the gate above its operating
* value, where the amplifier's offset put it, and from there the loop recovers on leakage alone.
* xs1 sits in the vcm well with its minimum diffusion on ref, and xs3 holds mid on vcm while off,
* so xs1's junctions stay near zero bias; the replica loses 2.4% of its current at ff_hot.
xsi1 startb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsi2 startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs1 ref startb mid vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs2p mid startb gate vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs2n mid start gate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xs3 mid start vcm vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends
