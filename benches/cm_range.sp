Common-mode rejection with 100 mV of 50 Hz on both electrodes, whole channel in the time domain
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
* 100 mV peak of common mode at 50 Hz and a 1 mV-peak differential reference at 75 Hz, so that a
* 40 ms window holds whole periods of both
vcommon common half sin(0 100m 50)
vp ep common sin(0 0.5m 75)
vn en common sin(0 -0.5m 75)
rep ep inp 10k
cep ep inp 47n
ren en inn 10k
cen en inn 47n

* MEASUREMENTS
* fitted over 150 to 190 ms, after the restore phase of the power-up release
* The 100 us step limit, 200 steps a period at 50 Hz, moved cm_cmrr_db by at most 0.04 dB against
* 20 us, at tt, ss_cold and ff_hot in both modes.
.save v(out) v(half) v(common) v(ep) v(en)
.control
set wr_singlescale
tran 20u 190m 0 100u
linearize v(out) v(half) v(common) v(ep) v(en)
wrdata cm_range.txt v(common)-v(half) v(ep)-v(en) v(out)-v(half)
.endc
.end
