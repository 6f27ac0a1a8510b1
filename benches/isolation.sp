Test bus held at a rail in normal mode, whole channel with its mode register
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.include channel_powered.inc

* LOGIC INPUTS
vmodesrc modesrc 0 pwl(0 0 20u {mode*vdd})
vrstsrc rstsrc 0 pwl(0 0 220u 0 220.001u {vdd})
vclksrc clksrc 0 pwl(0 0 1 0)
vdatasrc datasrc 0 pwl(0 0 1 0)

* ELECTRODES
rep half inp 10k
cep half inp 47n
ren half inn 10k
cen half inn 47n

* TEST BUS
* another block holds atb at a rail through 1 kOhm from power-up on
vbus bus 0 pwl(0 0 20u {atb*vdd})
rbus bus atb 1k

* MEASUREMENTS
* means over the last 2 ms of the 20 ms after the restore phase of the power-up release
* The 100 us step limit moved neither figure by more than 0.1 mV against 20 us (tt and ff_hot,
* both atb levels and modes).
.save v(out) v(half) v(xdut.xchannel.vcm)
.control
set wr_singlescale
tran 10u 160.22m 0 100u
linearize v(out) v(half) v(xdut.xchannel.vcm)
wrdata isolation.txt v(out)-v(half) v(xdut.xchannel.vcm)-v(half)
.endc
.end
