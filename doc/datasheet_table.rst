..
   Written by tools/datasheet_table.py; edit that script, not this file.

Figures from one run of ``.ci/run`` (``make -j2 check``, which runs the tests and ``signoff run`` on each configuration) in a clean clone of commit 971d68e with an empty HOME.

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
     - 39.92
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
     - 0.001
     - 0.007547
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Lower -3 dB corner, low-power mode
     - at most 0.5 Hz
     - 0.001
     - 0.001
     - 0.007576
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Upper -3 dB corner, wide-band mode
     - at least 2000 Hz
     - 2557
     - 3000
     - 3484
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Upper -3 dB corner, low-power mode
     - at least 250 Hz
     - 855
     - 1023
     - 1191
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred noise, 0.5 Hz to 2 kHz, wide-band mode
     - at most 5 uVrms
     - 2.641
     - 2.743
     - 3.734
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred noise, 0.5 Hz to 250 Hz, low-power mode
     - at most 5 uVrms
     - 2.046
     - 2.125
     - 3.27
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
     - 90.36
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Difference of the two modes' loop phase margins (stretch)
     - at most 5 deg
     - 0.08325
     - 0.1298
     - 0.3116
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz, worst of 30 mismatch samples, wide-band mode
     - at least 60 dB
     - 71.49
     - 93.06
     - 114.2
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz, worst of 30 mismatch samples, low-power mode
     - at least 60 dB
     - 74.74
     - 91.22
     - 111.2
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Test-injection gain less electrode gain, untrimmed, wide-band mode
     - -0.2 to 0.2 dB
     - -0.001383
     - -0.0003969
     - 0.0142
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Test-injection gain less electrode gain, untrimmed, low-power mode
     - -0.2 to 0.2 dB
     - -0.00107
     - -0.00107
     - 0.02623
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Supply current at 1.8 V and 27 C, wide-band mode
     - at most 120 uA
     - 41.64
     - 42.9
     - 44.08
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Supply current at 1.8 V and 27 C, low-power mode
     - at most 50 uA
     - 17.52
     - 18.24
     - 18.95
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Model midband gain less transistor midband gain, wide-band mode
     - -0.2 to 0.2 dB
     - 0.0009423
     - 0.001154
     - 0.001619
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - model against the channel with the op-amp extracted
   * - Model midband gain less transistor midband gain, low-power mode
     - -0.2 to 0.2 dB
     - 0.00115
     - 0.001463
     - 0.002282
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
     - 0.05705
     - 9.167
     - 27.6
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output DC distance from vdd/2 after the settle pulse, passive crossings
     - at most 50 mV
     - 0.2693
     - n/a
     - 13.7
     - 2: ff_hot_rc_high, ss_cold_rc_low
     - channel with the op-amp extracted, other blocks schematic
   * - Lower -3 dB corner, wide-band mode, ff_hot at 1.62 V
     - at most 0.5 Hz
     - 0.06791
     - n/a
     - 0.06791
     - 1: ff_hot
     - channel with the op-amp extracted, other blocks schematic
   * - Lower -3 dB corner, low-power mode, ff_hot at 1.62 V
     - at most 0.5 Hz
     - 0.06778
     - n/a
     - 0.06778
     - 1: ff_hot
     - channel with the op-amp extracted, other blocks schematic
   * - Differential gain left with the inputs shorted, against the normal gain
     - at most -30 dB
     - -50.36
     - -47.02
     - -34.5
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
     - 0.1872
     - 11.58
     - 17.75
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - vcm distance from vdd/2 in normal mode with atb held at 0 V or at vdd through 1 kOhm
     - at most 5 mV
     - 5.52e-07
     - 0.0007654
     - 0.4381
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Harmonic distortion, 2nd to 5th, of a 5 mV-peak 40 Hz differential sine, wide-band mode
     - at most 0.2 %
     - 0.02043
     - 0.02073
     - 0.0311
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Harmonic distortion, 2nd to 5th, of a 5 mV-peak 40 Hz differential sine, low-power mode
     - at most 0.2 %
     - 0.1307
     - 0.1397
     - 0.1972
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output mean after 125 ms of a 5 mV-peak 40 Hz sine against that before it, wide-band mode
     - at most 10 mV
     - 0.0279
     - 0.1057
     - 0.1057
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output mean after 125 ms of a 5 mV-peak 40 Hz sine against that before it, low-power mode
     - at most 10 mV
     - 0.3591
     - 0.3834
     - 0.6671
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Input-referred baseline shift 50 ms after a 5 mV, 2 ms differential pulse, wide-band mode
     - at most 20 uV
     - 0.0315
     - 0.1036
     - 1.145
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Output peak from the baseline during a 5 mV, 2 ms differential pulse, wide-band mode
     - at least 0.45 V
     - 0.4987
     - 0.4994
     - 0.4996
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz with 100 mV peak of common mode on the electrodes, transient, worst of 4 mismatch samples, wide-band mode
     - at least 60 dB
     - 81.74
     - 98.24
     - 106.7
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz with 100 mV peak of common mode on the electrodes, transient, worst of 4 mismatch samples, low-power mode
     - at least 60 dB
     - 84.52
     - 94.2
     - 101
     - 3: ff_hot, ss_cold, tt
     - channel with the op-amp extracted, other blocks schematic
   * - CMRR at 50 Hz with 100 mV peak of common mode on the electrodes, transient, passive crossings
     - at least 60 dB
     - 84.99
     - n/a
     - 101.1
     - 2: ff_hot_rc_high, ss_cold_rc_low
     - channel with the op-amp extracted, other blocks schematic
   * - Wide-band over low-power ratio of the output-stage quiescent current against that of the tail current
     - at most 5 %
     - 2.166
     - 2.293
     - 2.476
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - channel with the op-amp extracted, other blocks schematic
   * - Loop phase margin of the op-amp alone, worst of its two feedback states in the channel (settle switches closed, and the capacitive feedback of normal operation), with the channel's output load
     - at least 55 deg
     - 61.3
     - 69.38
     - 73.11
     - 5: ff_hot, ff_hot_rc_high, ss_cold, ss_cold_rc_low, tt
     - op-amp extracted
