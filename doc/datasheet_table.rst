..
   Written by tools/datasheet_table.py; edit that script, not this file.

Figures from one run of ``.ci/run`` (``make -j2 check``, which runs the tests and ``signoff run`` on each configuration) in a clean clone of commit e59f408 with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 30 14 9 9 9 14 15

   * - Row
     - Limit
     - Least
     - Typical
     - Greatest
     - Corners
     - Source
   * - Whole channel, electrode to output gain in a transient, typical corner
     - 39.5 to 40.5 dB
     - 39.96
     - 39.97
     - 39.98
     - 1: tt
     - channel with the op-amp extracted, other blocks schematic
   * - Whole channel, electrode to output gain in a transient
     - 39.5 to 40.5 dB
     - 39.92
     - 39.97
     - 39.99
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Midband gain, wide-band mode
     - 39.5 to 40.5 dB
     - 39.97
     - 39.98
     - 39.99
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Midband gain, low-power mode
     - 39.5 to 40.5 dB
     - 39.93
     - 39.97
     - 39.98
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Lower -3 dB corner, wide-band mode
     - at most 0.5 Hz
     - 0.001
     - 0.001019
     - 0.243
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Lower -3 dB corner, low-power mode
     - at most 0.5 Hz
     - 0.001
     - 0.001017
     - 0.2423
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Upper -3 dB corner, wide-band mode
     - at least 2000 Hz
     - 2557
     - 2999
     - 3482
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Upper -3 dB corner, low-power mode
     - at least 250 Hz
     - 855.1
     - 1023
     - 1191
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred noise, 0.5 Hz to 2 kHz, wide-band mode
     - at most 5 uVrms
     - 2.643
     - 2.746
     - 4.317
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred noise, 0.5 Hz to 250 Hz, low-power mode
     - at most 5 uVrms
     - 2.047
     - 2.128
     - 3.921
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Loop phase margin, wide-band mode
     - at least 55 deg
     - 89.85
     - 89.92
     - 90.05
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Loop phase margin, low-power mode
     - at least 55 deg
     - 90
     - 90.05
     - 90.35
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Difference of the two modes' loop phase margins (stretch)
     - at most 5 deg
     - 0.08275
     - 0.1297
     - 0.3038
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz, worst of 30 mismatch samples, wide-band mode
     - at least 60 dB
     - 73.62
     - 94.63
     - 116.8
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz, worst of 30 mismatch samples, low-power mode
     - at least 60 dB
     - 77.52
     - 90.84
     - 110.9
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Test-injection gain less electrode gain, untrimmed, wide-band mode
     - -0.2 to 0.2 dB
     - -8.664e-05
     - 0.001444
     - 0.06946
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Test-injection gain less electrode gain, untrimmed, low-power mode
     - -0.2 to 0.2 dB
     - -4.793e-06
     - 0.001581
     - 0.07362
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Supply current at 1.8 V and 27 C, wide-band mode
     - at most 120 uA
     - 42.43
     - 43.72
     - 45.15
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Supply current at 1.8 V and 27 C, low-power mode
     - at most 50 uA
     - 18.18
     - 18.81
     - 19.54
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Model midband gain less transistor midband gain, wide-band mode
     - -0.2 to 0.2 dB
     - 0.0009973
     - 0.001405
     - 0.002395
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - model against the channel with the op-amp extracted
   * - Model midband gain less transistor midband gain, low-power mode
     - -0.2 to 0.2 dB
     - 0.001248
     - 0.002029
     - 0.003141
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - model against the channel with the op-amp extracted
   * - Self-checking bench of the mode register, failed checks
     - at most 0
     - 0
     - 0
     - 0
     - 1: tt
     - RTL and synthesised netlist in Icarus
   * - Reset test of the mode register, outputs unknown after reset
     - at most 0
     - 0
     - 0
     - 0
     - 1: tt
     - RTL and synthesised netlist in Icarus
   * - Mode register after routing, setup slack at the slow and fast corners
     - at least 0 ns
     - 17.34
     - 17.34
     - 17.34
     - 1: tt
     - routed block, OpenROAD at the slow and fast corners
   * - Mode register after routing, hold slack at the slow and fast corners
     - at least 0 ns
     - 0.113
     - 0.113
     - 0.113
     - 1: tt
     - routed block, OpenROAD at the slow and fast corners
   * - Mode register after routing, routing and DRC violations
     - at most 0
     - 0
     - 0
     - 0
     - 1: tt
     - routed block, OpenROAD at the slow and fast corners
   * - Output DC distance from vdd/2 after the settle pulse, with the logic idle, worst of 30 mismatch samples
     - at most 50 mV
     - 0.03834
     - 1.229
     - 3.643
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output DC distance from vdd/2 after the settle pulse, passive crossings
     - at most 50 mV
     - 0.3528
     - n/a
     - 0.7549
     - 2: ff_hot_rc_high, ss_cold_rc_low
     - channel with the op-amp extracted, other blocks schematic
   * - Lower -3 dB corner, wide-band mode, ff_hot at 1.62 V
     - at most 0.5 Hz
     - 0.2528
     - n/a
     - 0.2528
     - 1: ff_hot
     - channel with the op-amp extracted, other blocks schematic
   * - Lower -3 dB corner, low-power mode, ff_hot at 1.62 V
     - at most 0.5 Hz
     - 0.2519
     - n/a
     - 0.2519
     - 1: ff_hot
     - channel with the op-amp extracted, other blocks schematic
   * - Differential gain left with the inputs shorted, against the normal gain
     - at most -30 dB
     - -50.45
     - -46.97
     - -34.54
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output mean less vdd/2 over the 40 Hz period centred 50 ms after a change of the mode pin with no rst_n pulse
     - at most 50 mV
     - 0.9351
     - 2.405
     - 3.027
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Loop phase margin with the settle switches closed, wide-band mode pin
     - at least 55 deg
     - 61.28
     - 69.34
     - 73.06
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Loop phase margin with the settle switches closed, low-power mode pin
     - at least 55 deg
     - 61.28
     - 69.34
     - 73.06
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output DC distance from vdd/2 in normal mode with atb held at 0 V or at vdd through 1 kOhm
     - at most 50 mV
     - 0.1084
     - 0.122
     - 1.227
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - vcm distance from vdd/2 in normal mode with atb held at 0 V or at vdd through 1 kOhm
     - at most 5 mV
     - 0.0314
     - 0.03216
     - 0.6054
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - vcm distance from vdd/2 in normal mode with atb held at 0 V through 1 kOhm, ff_hot
     - at most 5 mV
     - 0.2704
     - n/a
     - 0.2704
     - 1: ff_hot
     - channel with the op-amp extracted, other blocks schematic
   * - Harmonic distortion, 2nd to 5th, of a 5 mV-peak 40 Hz differential sine, wide-band mode
     - at most 0.2 %
     - 0.01501
     - 0.02074
     - 0.02155
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Harmonic distortion, 2nd to 5th, of a 5 mV-peak 40 Hz differential sine, low-power mode
     - at most 0.2 %
     - 0.1313
     - 0.1415
     - 0.1818
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output mean after 125 ms of a 5 mV-peak 40 Hz sine against that before it, wide-band mode
     - at most 10 mV
     - 0.07225
     - 0.07225
     - 5.769
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output mean after 125 ms of a 5 mV-peak 40 Hz sine against that before it, low-power mode
     - at most 10 mV
     - 0.1481
     - 0.3375
     - 6.072
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred baseline shift 50 ms after a 5 mV, 2 ms differential pulse, wide-band mode
     - at most 20 uV
     - 0.6683
     - 0.6683
     - 3.827
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output peak from the baseline during a 5 mV, 2 ms differential pulse, wide-band mode
     - at least 0.45 V
     - 0.4986
     - 0.4994
     - 0.4998
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz with 100 mV peak of common mode on the electrodes, transient, worst of 4 mismatch samples, wide-band mode
     - at least 60 dB
     - 73.23
     - 97.92
     - 108.6
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz with 100 mV peak of common mode on the electrodes, transient, worst of 4 mismatch samples, low-power mode
     - at least 60 dB
     - 79.5
     - 91.14
     - 109.4
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz with 100 mV peak of common mode on the electrodes, transient, passive crossings
     - at least 60 dB
     - 84.69
     - n/a
     - 89.01
     - 2: ff_hot_rc_high, ss_cold_rc_low
     - channel with the op-amp extracted, other blocks schematic
   * - Wide-band over low-power ratio of the output-stage quiescent current against that of the tail current
     - at most 5 %
     - 2.166
     - 2.293
     - 2.476
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output DC distance from vdd/2 with settle open and no stand-ins, worst of 30 mismatch samples. The hot cases carry the physics: there the junctions on p and n are picosiemens against gmin's femtosiemens.
     - at most 50 mV
     - 0.08823
     - n/a
     - 16.41
     - 2: ff_hot, ff_hot_rc_high
     - channel with the op-amp extracted, other blocks schematic
   * - The operating point of dc_hold_hot solved without the simulator's transient fallback, every sample, worst of 30 mismatch samples
     - at least 1 count
     - 1
     - n/a
     - 1
     - 2: ff_hot, ff_hot_rc_high
     - channel with the op-amp extracted, other blocks schematic
   * - Output DC distance from vdd/2 with settle open and no stand-ins at tt and 60 C, worst of 30 mismatch samples. The hot cases carry the physics.
     - at most 50 mV
     - 0.008717
     - 5.626
     - 18.89
     - 1: tt
     - channel with the op-amp extracted, other blocks schematic
   * - The operating point of dc_hold_tt solved without the simulator's transient fallback, every sample, worst of 30 mismatch samples
     - at least 1 count
     - 1
     - 1
     - 1
     - 1: tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output DC distance from vdd/2 with settle open and no stand-ins at tt, 27 and 37 C, worst of 30 mismatch samples. The hot cases carry the physics: at 27 C gmin is a quarter of the junction conductance on p and n.
     - at most 50 mV
     - 0.2338
     - 5.781
     - 637.6
     - 1: tt
     - channel with the op-amp extracted, other blocks schematic
   * - The operating point of dc_hold_room solved without the simulator's transient fallback, every sample, worst of 30 mismatch samples
     - at least 1 count
     - 0
     - 1
     - 1
     - 1: tt
     - channel with the op-amp extracted, other blocks schematic
   * - Overload window, upper edge from vcm, on a 1.62 V supply
     - 0.6 to 0.75 V
     - 0.6569
     - 0.6601
     - 0.6601
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Overload window, lower edge from vcm, on a 1.62 V supply
     - -0.75 to -0.6 V
     - -0.667
     - -0.6658
     - -0.6647
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Overload window, upper edge from vcm, on a 1.98 V supply
     - 0.6 to 0.9 V
     - 0.8047
     - 0.8068
     - 0.8068
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Overload window, lower edge from vcm, on a 1.98 V supply
     - -0.9 to -0.6 V
     - -0.8159
     - -0.8153
     - -0.8138
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Settle held after out returns inside the window, shortest of the two ramps and a 1 us spike; twice the electrodes' 0.47 ms time constant
     - at least 1000 us
     - 3226
     - 3715
     - 4173
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Settle held after out returns inside the window, longest of the two ramps and a 1 us spike
     - at most 5000 us
     - 3233
     - 3721
     - 4177
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Supply current of the overload detector with out inside the window
     - at most 1 uA
     - 0.4068
     - 0.4614
     - 0.5188
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred baseline shift 150 ms after a 2 mV, 0.1 ms differential pulse, wide-band mode
     - at most 20 uV
     - 0.06635
     - 0.06635
     - 3.623
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred baseline shift 150 ms after a 100 mV, 2 ms differential pulse and recover's release, once its restore phase is over, wide-band mode
     - at most 100 uV
     - 0.2155
     - 0.4683
     - 0.9355
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred baseline shift 150 ms after a 700 mV, 2 ms differential pulse and recover's release, once its restore phase is over, wide-band mode
     - at most 100 uV
     - 0.1915
     - 6.257
     - 6.257
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred baseline shift 150 ms after a 20 mV, 2 ms differential pulse and recover's release, once its restore phase is over, wide-band mode
     - at most 100 uV
     - 0.08234
     - 0.5913
     - 1.116
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred baseline shift 150 ms after a 20 mV, 2 ms differential pulse and recover's release, once its restore phase is over, low-power mode
     - at most 100 uV
     - 0.2634
     - 0.586
     - 1.109
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output shift 250 ms after a lasting 300 mV differential electrode step and recover's release, wide-band mode
     - at most 50 mV
     - 0.09
     - 0.09038
     - 0.2447
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output shift 250 ms after a lasting 300 mV differential electrode step and recover's release, low-power mode
     - at most 50 mV
     - 0.04437
     - 0.04437
     - 0.3874
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output shift 250 ms after a lasting 300 mV differential electrode step and recover's release, low-power mode, tt
     - at most 50 mV
     - 0.04437
     - 0.04437
     - 0.04437
     - 1: tt
     - channel with the op-amp extracted, other blocks schematic
   * - Times recover fires during the 5 mV-peak 40 Hz sine of the linearity rows
     - at most 0 count
     - 0
     - 0
     - 0
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Times recover fires during the 5 mV, 2 ms pulse of the pulse rows, wide-band mode
     - at most 0 count
     - 0
     - 0
     - 0
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Distance of the element bias's reference node from vcm 1 ms after rst_n rises at power-up
     - at most 5 mV
     - 2.313
     - 3.273
     - 3.882
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Distance of the element bias's reference node from vcm 1 ms after the rst_n pulse that follows a supply step from 1.62 to 1.98 V
     - at most 5 mV
     - 3.91
     - 4.013
     - 4.013
     - 2: ff_hot, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Times recover fires from 100 ms after a lasting 300 mV electrode step's trip to the end of the record, under a 5 mV-peak 50 Hz sine, the step at a crest
     - at most 0 count
     - 0
     - 0
     - 0
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Times recover fires after an rst_n release at a crest of a 5 mV-peak 50 Hz sine
     - at most 0 count
     - 0
     - 0
     - 0
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output mean over one period from vdd/2 at the end of the restore phase, after the step's last release and after the rst_n release, the larger of the two
     - at most 50 mV
     - 3.754
     - 4.265
     - 24.15
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output mean over one period from vdd/2 at the end of the restore phase, after the step's last release and after the rst_n release, the larger of the two, wide-band mode, tt
     - at most 50 mV
     - 3.754
     - 3.754
     - 3.754
     - 1: tt
     - channel with the op-amp extracted, other blocks schematic
   * - Times recover fires after a settle release at a crest of a 5 mV-peak 40 Hz sine
     - at most 0 count
     - 0
     - 0
     - 0
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Gain 250 ms after a lasting common-mode step of +300 or -300 mV on both electrodes against the gain before it, wide-band mode
     - at most 0.1 dB
     - 2.862e-07
     - 0.0003771
     - 0.02665
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Gain 250 ms after a lasting common-mode step of +300 or -300 mV on both electrodes against the gain before it, low-power mode
     - at most 0.1 dB
     - 0.0007847
     - 0.001055
     - 0.03725
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Times recover fires after a lasting common-mode step of +300 or -300 mV on both electrodes, to 300 ms after it
     - at most 1 count
     - 1
     - 1
     - 1
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Loop phase margin of the op-amp alone, worst of its two feedback states in the channel (settle switches closed, and the capacitive feedback of normal operation), with the channel's output load
     - at least 55 deg
     - 61.3
     - 69.39
     - 73.11
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - op-amp extracted
