Test bus held at a rail in normal mode, whole channel with its mode register
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.include channel_held.inc

* LOGIC INPUTS
vmodesrc modesrc 0 pwl(0 0 20u {mode*vdd})
* The register is held: its settle output follows rst_n, released at 220u.
vsettlesrc settlesrc 0 pwl(0 {vdd} 220u {vdd} 220.001u 0)
vshortsrc shortsrc 0 0
vinjectsrc injectsrc 0 0
vmonitorsrc monitorsrc 0 0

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
.save v(out) v(half) v(xdut.vcm)
.control
set wr_singlescale
tran 10u 160.22m 0 100u
linearize v(out) v(half) v(xdut.vcm)
wrdata isolation.txt v(out)-v(half) v(xdut.vcm)-v(half)
.endc
.end
