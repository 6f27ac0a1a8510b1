.subckt pseudores a b gate well vdd
* ELEMENTS ON THE A SIDE
* two lvt elements in the vcm well held off by the gate bias, sized for 0.3 Hz on their own at
* ff_hot on a 1.62 V supply, where vpr sits only 0.37 V above vcm and the elements conduct most
* lvt because its diffusion leaks five times less than pfet_01v8's, and p and n carry that junction's noise
xm1 a gate m1 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.06 ps=1.42 pd=0.71
xm2 m1 gate m2 well sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.06 ad=0.06 ps=0.71 pd=0.71

* ISOLATOR ON THE B SIDE
* b (out on the feedback side) swings 0.5 V about vcm. This element sits in a well of its own
* tied to b, with its gate on vdd, so no junction on b is ever forward-biased and the element
* stays off on both half-waves. When b rises, m2 stays near vcm; when b falls, m2 follows it
* through this element's junction. The elements above see only the distance of m2 from vcm,
* a few tens of millivolts at 85 C, where that junction is also the DC path to b.
xm3 m2 vdd b b sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.06 ad=0.06 ps=0.71 pd=0.71

* WIRE LOAD ESTIMATES
cwm1 m1 well 0.5f
cwm2 m2 well 0.5f
.ends
