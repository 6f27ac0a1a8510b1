* SUPPLY AND REFERENCE
* Supplies and iref stand at their DC values from t=0, which saves the short steps of a ramp. The
* settle switches are closed at the operating point, so they hold p on vcm and n on out.
* Against the 20 us ramp of channel_powered.inc this moved supply.idd_ua by at most 0.1% and
* supply.out_offset_mv by at most 0.44 mV (tt, ss_cold and ff_hot, both modes, nominal and two
* mismatch samples). The operating point converged in each of those runs, once at ff_hot only by
* source stepping.
* Without the ramp the slow drift after the pulse is not the same, so benches that read it ramp
* their supplies. pulse.baseline_uv went from 0.08 to 0.69 uV at tt, and cm_range.cm_cmrr_db,
* fitted over 5 to 45 ms with a 50 us step limit, from 104 to 80 dB at ff_hot in low-power mode.
* the inverters and iref have supplies of their own, so i(vdd) is the channel's alone
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 1u
rref refsupply iref 100meg
vhalf half 0 {vdd/2}

* SOLVER
* as for the whole top: the charge error on p and n and trapezoidal ringing need these settings
.option method=gear reltol=1e-4

* KLU
* With the supplies at DC from the start KLU takes 9 s where Sparse takes 14 s for a supply run at
* tt. Over tt, ss_cold and ff_hot, both modes, nominal and two mismatch samples, out_offset_mv moved
* by at most 0.02 mV and idd_ua by at most 0.001 uA. The benches that ramp their supplies keep
* Sparse: with KLU the inject deck took longer than 600 s for its first 2 ms, against 21 s, and the
* held pulse deck more than twice its 40 s.
.option klu

* CONTROL PINS
* The register is held: its outputs are driven through kit inverters with real edges, as in
* channel_held.inc. Its idle current, which i(vdd) would otherwise carry, is below 0.5 nA at tt:
* the supply run with the whole top gave the same idd_ua to five figures, and the same
* out_offset_mv, in 15 s against 9 s held. Each deck drives modesrc, settlesrc, shortsrc,
* injectsrc and monitorsrc.
xmode1 modesrc 0 0 logic logic modeb sky130_fd_sc_hd__inv_1
xmode2 modeb 0 0 logic logic mode sky130_fd_sc_hd__inv_1
xsettle1 settlesrc 0 0 logic logic settleb sky130_fd_sc_hd__inv_1
xsettle2 settleb 0 0 logic logic settle sky130_fd_sc_hd__inv_1
xshort1 shortsrc 0 0 logic logic shortb sky130_fd_sc_hd__inv_1
xshort2 shortb 0 0 logic logic short_en sky130_fd_sc_hd__inv_1
xinject1 injectsrc 0 0 logic logic injectb sky130_fd_sc_hd__inv_1
xinject2 injectb 0 0 logic logic inject_en sky130_fd_sc_hd__inv_1
xmonitor1 monitorsrc 0 0 logic logic monitorb sky130_fd_sc_hd__inv_1
xmonitor2 monitorb 0 0 logic logic monitor_en sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
xdut inp inn out out atb iref mode settle short_en inject_en monitor_en vdd 0 channel

* LOAD
rl out half 22k
cl out half 13.5p
