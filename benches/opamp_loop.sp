Loop gain of the op-amp alone in its two feedback states of the channel, Tian's method
* MODELS AND CELLS
.include ../spice/bias.spice
.include ../spice/distributor.spice
.include ../spice/opamp.spice
.include ../spice/tsettle.spice
.include ../spice/pseudores.spice

* Ten and a hundred unit capacitors, one instance a unit, top plates on the first node
.subckt units10 top bottom
xc0 top bottom sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc7 top bottom sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc8 top bottom sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc9 top bottom sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
.ends

.subckt units100 top bottom
x0 top bottom units10
x1 top bottom units10
x2 top bottom units10
x3 top bottom units10
x4 top bottom units10
x5 top bottom units10
x6 top bottom units10
x7 top bottom units10
x8 top bottom units10
x9 top bottom units10
.ends

* One feedback state: the op-amp with its own bias, the channel's capacitor array on p and n, the
* electrodes behind it and the output load. The Tian probe breaks the loop at the op-amp output.
.subckt state iref mode settle half vdd vss
xbias iref vcp vpf vcm vwh vwl vch vcl vbr vdd vss bias
xlines iref vbr vpf vcm mode settle vbp vbn vcn vabp vabn vdd vss distributor
xamp p n amp_out vbp vbn vcn vcp vabp vabn vdd vss opamp

xcinp p inp units100
xcinn n inn units100
xcf n out sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcfp p vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xctest n vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcdummy p vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
cbpinp inp vss 700f
cbpinn inn vss 700f
cwp p vss 50f
cwn n vss 50f

xprn n out vfb vcm vdd pseudores
xprp p vcm vfb vcm vdd pseudores
xprbias vcm vfb vbr vss vdd vss prbias
xsetn n out settle vcm vdd vss tsettle
xsetp p vcm settle vcm vdd vss tsettle

rep half inp 10k
cep half inp 47n
ren half inn 10k
cen half inn 47n

rl out half 22k
cl out half 13.5p

* Stand-ins for what the settle pulse leaves (p on vcm, n on out), 6e21 Ohm at 1 mHz, because
* the pseudo-resistors alone give no DC solution at 1e-15 gmin
lholdp vcm p 1e24
lholdn out n 1e24

* plus side on the op-amp output, minus side on the load and the feedback network
vi amp_out out dc 0 ac 1
ii vss amp_out dc 0 ac 0

* Open-loop copy on the same bias, with the output load, unity feedback at DC and the inverting
* input grounded for AC. A resistor closes the DC loop, because with an inductor there the
* operating point failed at ss_cold_rc_low.
xopen open_p open_n open_out vbp vbn vcn vcp vabp vabn vdd vss opamp
vopen open_p vcm dc 0 ac 0
ropen open_out open_n 1e9
copen open_n vcm 1
rlopen open_out half 22k
clopen open_out half 13.5p
.ends

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
iref vdd iref 1u
rref vdd iref 100meg
iref2 vdd iref2 1u
rref2 vdd iref2 100meg

* CONTROL PINS
vmodesrc modesrc 0 {mode*vdd}
xmode1 modesrc 0 0 vdd vdd modeb sky130_fd_sc_hd__inv_1
xmode2 modeb 0 0 vdd vdd mode sky130_fd_sc_hd__inv_1
vhigh high 0 {vdd}
xhigh1 high 0 0 vdd vdd highb sky130_fd_sc_hd__inv_1
xhigh2 highb 0 0 vdd vdd settle_on sky130_fd_sc_hd__inv_1
vlow low 0 0
xlow1 low 0 0 vdd vdd lowb sky130_fd_sc_hd__inv_1
xlow2 lowb 0 0 vdd vdd settle_off sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
* one copy a state, each with its own bias and reference
xsettle iref mode settle_on half vdd 0 state
xnormal iref2 mode settle_off half vdd 0 state

* MEASUREMENTS
* voltage injection, current injection, then the open-loop copies alone, so that the copies add
* nothing to the Tian runs through the shared bias
.control
op
ac dec 20 1m 100meg
set vinj = $curplot
foreach state settle normal
  alter v.x{$state}.vi ac = 0
  alter i.x{$state}.ii ac = 1
end
ac dec 20 1m 100meg
set iinj = $curplot
foreach state settle normal
  alter i.x{$state}.ii ac = 0
  alter v.x{$state}.vopen ac = 1
end
ac dec 20 1m 100meg
set open = $curplot
foreach state settle normal
  wrdata tian_{$state}.txt {$vinj}.v(x{$state}.amp_out) {$vinj}.i(v.x{$state}.vi) {$iinj}.v(x{$state}.amp_out) {$iinj}.i(v.x{$state}.vi)
  wrdata gain_{$state}.txt {$open}.v(x{$state}.open_out) {$open}.v(x{$state}.open_p) {$open}.v(x{$state}.open_n)
end
.endc
.end
