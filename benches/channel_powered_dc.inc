* SUPPLY AND REFERENCE
* Supplies and iref stand at their DC values from t=0, which saves the short steps of a ramp. The
* reset is asserted at the operating point, so the settle switches hold p on vcm and n on out.
* Against the 20 us ramp of channel_powered.inc this moved supply.idd_ua by at most 0.1% and
* supply.out_offset_mv by at most 0.44 mV (tt, ss_cold and ff_hot, both modes, nominal and two
* mismatch samples). The operating point converged in each of those runs, once at ff_hot only by
* source stepping.
* Without the ramp the slow drift after the pulse is not the same, so benches that read it keep
* channel_powered.inc. pulse.baseline_uv went from 0.08 to 0.69 uV at tt, and cm_range.cm_cmrr_db,
* fitted over 5 to 45 ms with a 50 us step limit, from 104 to 80 dB at ff_hot in low-power mode.
* the inverters and iref have supplies of their own, so i(vdd) is the channel's alone
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 1u
rref refsupply iref 100meg
vhalf half 0 {vdd/2}

.include channel_shared.inc

* KLU
* With the supplies at DC from the start KLU takes 9 s where Sparse takes 14 s for a supply run at
* tt. Over tt, ss_cold and ff_hot, both modes, nominal and two mismatch samples, out_offset_mv moved
* by at most 0.02 mV and idd_ua by at most 0.001 uA. The benches that ramp their supplies keep
* Sparse: with KLU the inject deck took longer than 600 s for its first 2 ms, against 21 s.
.option klu
