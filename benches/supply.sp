Supply current and output offset of the whole channel, register held idle after the settle pulse
* MODELS AND CELLS
.include ../spice/biopreamp.spice
.include channel_held_dc.inc

* LOGIC INPUTS
vmodesrc modesrc 0 {mode*vdd}
* The register is held: its settle output follows rst_n, released at 220 us.
vsettlesrc settlesrc 0 pwl(0 {vdd} 220u {vdd} 220.001u 0)
vshortsrc shortsrc 0 0
vinjectsrc injectsrc 0 0
vmonitorsrc monitorsrc 0 0

* ELECTRODES
rep half inp 10k
cep half inp 47n
ren half inn 10k
cen half inn 47n

* MEASUREMENTS
* both figures are means over 3.22 to 5.22 ms, 3 to 5 ms after the pulse
* The window lies inside the restore phase that follows the pulse. With quiet electrodes the
* restore element holds out on n, where it stays after the phase: means over 150.22 to 152.22 ms
* differ by at most 0.59 mV and 0.06 uA (ff_hot, low-power, where out drifts) at tt,
* ss_cold and ff_hot in both modes, so the run stays short for its 180 mismatch samples.
* The switches open and the bias settles within 1 ms of the pulse. Against means over 18 to 20 ms
* after it, this window moves out_offset_mv by at most 0.06 mV (ff_hot, low-power, where out
* drifts slowly) and idd_ua by at most 0.01%, at tt, ss_cold and ff_hot in both modes.
* The 100 us step limit moved neither figure by more than 0.03 mV or 0.01% against 20 us (tt and
* ff_hot, both modes); the switch edges still get their own short steps.
.save v(out) v(half) i(vdd)
.control
set wr_singlescale
tran 10u 5.22m 0 100u
linearize v(out) v(half) i(vdd)
wrdata supply.txt -i(vdd) v(out)-v(half)
.endc
.end
