..
   Written by tools/datasheet_table.py; edit that script, not this file.

Figures from one run of ``.ci/run`` (``make -j3 check typical``, which runs the tests, make typical and ``signoff run`` on each configuration) in a clean clone of commit 9fce4a2 with an empty HOME.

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
     - 39.97
     - 39.98
     - 39.98
     - 1: tt
     - channel with the op-amp extracted, other blocks schematic
   * - Whole channel, electrode to output gain in a transient
     - 39.5 to 40.5 dB
     - 39.93
     - 39.98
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
     - 0.00102
     - 0.2454
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Lower -3 dB corner, low-power mode
     - at most 0.5 Hz
     - 0.001
     - 0.001018
     - 0.2448
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Upper -3 dB corner, wide-band mode
     - at least 2000 Hz
     - 2558
     - 3000
     - 3484
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Upper -3 dB corner, low-power mode
     - at least 250 Hz
     - 855.4
     - 1023
     - 1191
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred noise, 0.5 Hz to 2 kHz, wide-band mode
     - at most 5 uVrms
     - 2.641
     - 2.744
     - 4.063
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred noise, 0.5 Hz to 250 Hz, low-power mode
     - at most 5 uVrms
     - 2.046
     - 2.126
     - 3.64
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
     - 0.08326
     - 0.1297
     - 0.3027
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz, worst of 30 mismatch samples, wide-band mode
     - at least 60 dB
     - 73.73
     - 94.89
     - 114.2
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz, worst of 30 mismatch samples, low-power mode
     - at least 60 dB
     - 77.35
     - 91.1
     - 113
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Test-injection gain less electrode gain, untrimmed, wide-band mode
     - -0.2 to 0.2 dB
     - 0.000614
     - 0.001175
     - 0.01484
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Test-injection gain less electrode gain, untrimmed, low-power mode
     - -0.2 to 0.2 dB
     - -0.001122
     - -0.001122
     - 0.02073
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Supply current at 1.8 V and 27 C, wide-band mode
     - at most 120 uA
     - 42.05
     - 43.38
     - 44.63
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Supply current at 1.8 V and 27 C, low-power mode
     - at most 50 uA
     - 17.93
     - 18.72
     - 19.5
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Model midband gain less transistor midband gain, wide-band mode
     - -0.2 to 0.2 dB
     - 0.001009
     - 0.001402
     - 0.002377
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - model against the channel with the op-amp extracted
   * - Model midband gain less transistor midband gain, low-power mode
     - -0.2 to 0.2 dB
     - 0.001322
     - 0.002027
     - 0.003042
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
     - 0.005759
     - 7.556
     - 34.81
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output DC distance from vdd/2 after the settle pulse, passive crossings
     - at most 50 mV
     - 0.3036
     - n/a
     - 12.74
     - 2: ff_hot_rc_high, ss_cold_rc_low
     - channel with the op-amp extracted, other blocks schematic
   * - Lower -3 dB corner, wide-band mode, ff_hot at 1.62 V
     - at most 0.5 Hz
     - 0.2544
     - n/a
     - 0.2544
     - 1: ff_hot
     - channel with the op-amp extracted, other blocks schematic
   * - Lower -3 dB corner, low-power mode, ff_hot at 1.62 V
     - at most 0.5 Hz
     - 0.2533
     - n/a
     - 0.2533
     - 1: ff_hot
     - channel with the op-amp extracted, other blocks schematic
   * - Differential gain left with the inputs shorted, against the normal gain
     - at most -30 dB
     - -51.08
     - -47.02
     - -34.59
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Loop phase margin with the settle switches closed, wide-band mode pin
     - at least 55 deg
     - 61.29
     - 69.34
     - 73.06
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Loop phase margin with the settle switches closed, low-power mode pin
     - at least 55 deg
     - 61.29
     - 69.34
     - 73.06
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output DC distance from vdd/2 in normal mode with atb held at 0 V or at vdd through 1 kOhm
     - at most 50 mV
     - 0.03023
     - 11.62
     - 17.83
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - vcm distance from vdd/2 in normal mode with atb held at 0 V or at vdd through 1 kOhm
     - at most 5 mV
     - 8.918e-07
     - 0.0007654
     - 0.438
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - vcm distance from vdd/2 in normal mode with atb held at 0 V or at vdd through 1 kOhm, ff_hot
     - at most 5 mV
     - 0.02042
     - n/a
     - 0.328
     - 1: ff_hot
     - channel with the op-amp extracted, other blocks schematic
   * - Harmonic distortion, 2nd to 5th, of a 5 mV-peak 40 Hz differential sine, wide-band mode
     - at most 0.2 %
     - 0.01529
     - 0.02076
     - 0.02163
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Harmonic distortion, 2nd to 5th, of a 5 mV-peak 40 Hz differential sine, low-power mode
     - at most 0.2 %
     - 0.1309
     - 0.1399
     - 0.1821
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output mean after 125 ms of a 5 mV-peak 40 Hz sine against that before it, wide-band mode
     - at most 10 mV
     - 0.07302
     - 0.07302
     - 3.313
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output mean after 125 ms of a 5 mV-peak 40 Hz sine against that before it, low-power mode
     - at most 10 mV
     - 0.3693
     - 0.3716
     - 3.562
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred baseline shift 50 ms after a 5 mV, 2 ms differential pulse, wide-band mode
     - at most 20 uV
     - 0.005337
     - 0.1821
     - 1.223
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output peak from the baseline during a 5 mV, 2 ms differential pulse, wide-band mode
     - at least 0.45 V
     - 0.4989
     - 0.4995
     - 0.4999
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz with 100 mV peak of common mode on the electrodes, transient, worst of 4 mismatch samples, wide-band mode
     - at least 60 dB
     - 75.32
     - 90.01
     - 111.4
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz with 100 mV peak of common mode on the electrodes, transient, worst of 4 mismatch samples, low-power mode
     - at least 60 dB
     - 79.41
     - 88.11
     - 98.31
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz with 100 mV peak of common mode on the electrodes, transient, passive crossings
     - at least 60 dB
     - 85
     - n/a
     - 101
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
     - 0.08726
     - n/a
     - 12.54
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
     - 0.2544
     - 4.194
     - 14.21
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
     - 0.316
     - 4.565
     - 127.1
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
     - 0.6558
     - 0.6596
     - 0.6603
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Overload window, lower edge from vcm, on a 1.62 V supply
     - -0.75 to -0.6 V
     - -0.667
     - -0.6668
     - -0.663
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Overload window, upper edge from vcm, on a 1.98 V supply
     - 0.6 to 0.9 V
     - 0.8053
     - 0.8065
     - 0.8069
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Overload window, lower edge from vcm, on a 1.98 V supply
     - -0.9 to -0.6 V
     - -0.8152
     - -0.815
     - -0.8134
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Settle held after out returns inside the window, shortest of the two ramps and a 1 us spike; twice the electrodes' 0.47 ms time constant
     - at least 1000 us
     - 3224
     - 3712
     - 4166
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Settle held after out returns inside the window, longest of the two ramps and a 1 us spike
     - at most 5000 us
     - 3237
     - 3718
     - 4191
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Supply current of the overload detector with out inside the window
     - at most 1 uA
     - 0.4073
     - 0.4616
     - 0.5186
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred baseline shift 50 ms after a 2 mV, 0.1 ms differential pulse, wide-band mode
     - at most 20 uV
     - 0.002183
     - 0.1938
     - 1.295
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred baseline shift 50 ms after a 100 mV, 2 ms differential pulse and recover's release, wide-band mode
     - at most 100 uV
     - 2.825
     - 2.825
     - 11.59
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred baseline shift 50 ms after a 700 mV, 2 ms differential pulse and recover's release, wide-band mode
     - at most 100 uV
     - 6.025
     - 14.07
     - 33.83
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred baseline shift 50 ms after a 20 mV, 2 ms differential pulse and recover's release, wide-band mode
     - at most 100 uV
     - 1.668
     - 1.668
     - 4.986
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred baseline shift 50 ms after a 20 mV, 2 ms differential pulse and recover's release, low-power mode
     - at most 100 uV
     - 2.148
     - 3.314
     - 11.12
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output shift 250 ms after a lasting 300 mV differential electrode step and recover's release, wide-band mode
     - at most 50 mV
     - 0.1509
     - 0.1509
     - 0.7121
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output shift 250 ms after a lasting 300 mV differential electrode step and recover's release, low-power mode
     - at most 50 mV
     - 0.1038
     - 0.1038
     - 4.987
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output shift 250 ms after a lasting 300 mV differential electrode step and recover's release, low-power mode, tt
     - at most 50 mV
     - 0.1038
     - 0.1038
     - 0.1038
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
   * - Loop phase margin of the op-amp alone, worst of its two feedback states in the channel (settle switches closed, and the capacitive feedback of normal operation), with the channel's output load
     - at least 55 deg
     - 61.3
     - 69.39
     - 73.11
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - op-amp extracted
