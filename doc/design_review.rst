Design review
=============

The plan of the channel was read by reviewers who had no part in it. They worked concrete
cases through it by hand and reported only faults they could show. A second reading of the
plan and the specification added three more cases. Each finding is listed below with the fix
we made, the run or test that covers it and where it stands now. Figures of a held case come
from ``signoff sim`` on the schematic before its fix, at the corner named. Those of the fixed
design come from the run of ``.ci/run`` in a clean clone at commit 971d68e, with the op-amp
extracted, unless a row names another run. The README's results now come from the CI run at
e59f408.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - A pseudo-resistor sized at tt falls 25 to 600 times at ff_hot, which puts the lower
       corner at several hertz.
     - critical
     - Two lvt elements held off by a gate bias at 16/22 of vdd, sized at ff_hot with caps low
       and the lowest supply, where the gate bias is least. The corner is 0.068 Hz at ff_hot on
       1.62 V, 0.0075 Hz at ff_hot and below the 1 mHz sweep start at tt and ss_cold.
     - rows f_low_wb, f_low_lp and their low-supply rows at ff_hot
     - met
   * - DR-2
     - ngspice's default gmin across each junction sets the corner instead of the devices.
     - critical
     - gmin = 1e-15 in the [spice] options of every run. The comparison below shows that
       1e-16 moves no figure by more than 0.05%.
     - table below
     - done
   * - DR-3
     - Element wells on vdd push junction leakage into p and n and drive them to a rail.
     - critical
     - Every device on p, n and the stack's inner nodes sits in a well on vcm.
     - row out_offset (supply bench)
     - met (27.6 mV). Over seconds to minutes at ff_hot the output still walks away from
       vdd/2, which is open as DR-20.
   * - DR-4
     - Nothing restores p, n and out after power-up, a mode change or a test-mode entry.
     - major
     - T-switches across both pseudo-resistors, closed while rst_n is low or the settle bit
       is set. The minimum settle pulse is defined below (second review, case 3).
     - function and inject benches
     - met (rows function and inject at every corner)
   * - DR-5
     - The noise budget left out the NMOS sinks and the second pseudo-resistor.
     - major
     - Long, degenerated lvt sinks (48/16 um with 50 kOhm), a 320 um2 input pair a side and
       300 fF units. The noise bench prints the three largest contributors and has
       noiseless electrode resistors.
     - rows noise_wb, noise_lp
     - met (3.73 uVrms at ff_hot)
   * - DR-6
     - Standard-Vt transmission gates do not conduct at mid-supply at ss_cold and 1.62 V.
     - major
     - lvt devices in every transmission gate (nfet 24/0.15, pfet 48/0.35), 380 Ohm at
       mid-supply at ss_cold and 1.62 V in a test deck that is not kept in the project.
     - row short_residual, also at ss_cold_rc_low
     - met
   * - DR-7
     - Clearing the shift register after a load can swallow the next frame.
     - minor
     - No clear; the register is a sliding window.
     - logic_sim bench (a frame short by one edge at each position, then a full frame)
     - met (row logic_bench, RTL and synthesised netlist)
   * - DR-8
     - The gain and bandwidth budgets ignored the low second-stage gain into 22 kOhm.
     - minor
     - A2 is budgeted per mode and corner. An op-amp test deck that is not kept in the project
       read 78 to 87 dB of DC open-loop gain at every corner, crossing and mode.
     - rows gain, f_high; model bench (a0 and gbw of each mode at every corner)
     - met
   * - 2nd-1
     - Closing the settle switches raises the feedback factor from 1/102 to 1, and the loop
       then crosses near the pole of the switch resistance and the input capacitance.
     - major
     - Held: 25 degrees at tt in wide-band mode. Settle now forces the low-power currents,
       the Miller capacitance is 26 pF in all, and the a-side switch is four 1 um fingers on
       shared strips. 69.3 degrees at tt and 61.3 at ss_cold_rc_low, the least of the corners.
     - rows pm_settle_wb, pm_settle_lp (loop bench)
     - met
   * - 2nd-2
     - ngspice gives BSIM4 junctions no noise, yet each junction on p or n adds 4kT n G of
       current noise across the input capacitance.
     - major
     - Held: the noise bench reads the junction conductances on p and n at the operating
       point and copies a matching thermal noise current into each node. The pseudo-resistor
       moved to lvt devices (a fifth of pfet_01v8's junction leakage) and the unit
       capacitor grew from 200 to 300 fF. At ff_hot each node added 1.6 uVrms in ``make check``
       at commit bb2ffeb.
     - rows noise_wb, noise_lp
     - met
   * - 2nd-3
     - No minimum settle pulse was defined, and a short pulse leaves out at a rail.
     - major
     - Held: the plan gave no length. rst_n must stay low, or the settle bit set, for at least
       200 us after the supply, iref, the mode pin and the electrode potentials are stable.
       The function, inject and supply benches use exactly 200 us.
     - function, inject and supply benches
     - met (rows function, inject and out_offset)

Review of the first channel
---------------------------

The first channel (commit ff7c368) was then read as netlists and run with ``signoff sim`` on the
schematic. DR-9 to DR-16 are its findings. Figures of the fixed design come from the same run
at commit 971d68e, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-9
     - The feedback pseudo-resistor conducts on one half-wave once out moves about 0.4 V from
       vcm. A 5 mV-peak sine walked the output mean by 142 mV at tt, and a 5 mV pulse left a
       1 mV input-referred baseline step.
     - critical
     - A third element on the out side in a well tied to out, gate on vdd, and the settle
       switch's out side as a rail-bodied transmission gate. Low-power THD needed a stronger
       output stage (sixteen times the replicas). THD 0.031% (wide-band) and 0.197%
       (low-power), mean shift 0.67 mV, pulse baseline 1.15 uV.
     - rows linear_thd_*, linear_mean_*, pulse_baseline, pulse_peak (linearity and pulse
       benches), every corner
     - met
   * - DR-10
     - Releasing settle into the wide-band currents moves the output offset over mismatch,
       72.3 mV at ff_hot with 30 samples.
     - major
     - The settle switches open 17 to 55 us after the bias returns to the wide-band currents,
       so n stores the offset at the final bias. 27.6 mV worst of 30 samples at tt, ss_cold
       and ff_hot, and 13.7 mV at the crossings. The settle loop keeps 61.3 degrees at
       ss_cold_rc_low.
     - rows out_offset (30 samples), out_offset_crossing, pm_settle_*; crossings over
       mismatch in the records below
     - met
   * - DR-11
     - The op-amp's open-loop gain was cited from a deck outside the project.
     - minor
     - benches/opamp_loop.sp holds the op-amp alone in its settle and normal feedback states
       and prints each state's DC open-loop gain and unity-gain frequency beside pm_deg.
     - opamp_loop bench, locked row opamp_pm in signoff/opamp.toml
     - met (61.3 degrees at ss_cold_rc_low)
   * - DR-12
     - Off test switches leak atb into vcm at 85 C. atb held at vdd moved vcm by 937 mV and put
       out at the rail.
     - critical
     - The atb-facing gates are tgate_bus, lvt 0.42/4 um and 0.84/4 um. vcm moves 0.44 mV at
       worst.
     - rows atb_isolation, atb_vcm (isolation bench, atb at 0 V and vdd, both modes, every
       corner); planted fault monitor_wide_gate
     - met
   * - DR-13
     - The input stage's common-mode range above vcm is about 0.1 V at ss_cold, so a 50 Hz
       common mode costs CMRR.
     - major
     - Tail devices 32/8 um in place of 16/4 um, so the tail keeps its output resistance at low
       drain voltage. 81.7 dB worst with 100 mV peak at 50 Hz on both electrodes.
     - rows cmrr_cm_range_wb, cmrr_cm_range_lp (4 samples at tt, ss_cold, ff_hot),
       cmrr_cm_range_crossing
     - met
   * - DR-14
     - The CMRR bench reported 6 dB too much, since it divided outputs of a 1 V differential
       and a 0.5 V common-mode drive.
     - major
     - Each run writes its input beside its output, and each gain is divided by its own
       drive. A measure test feeds 1 V against 0.5 V.
     - rows cmrr_wb, cmrr_lp; tests/test_measure.py
     - met (71.5 dB at ss_cold)
   * - DR-15
     - The distributor scaled the tail by 2.94 to 3.00 between modes and the output stage by
       2.48 to 2.76.
     - minor
     - Cascoded copies of the tail reference for the fold and class-AB branches, a wide-swing
       sink reference, and 24/3 um class-AB devices.
     - row ratio_match (bias bench), every corner
     - met (2.48% at ss_cold)
   * - DR-16
     - Mirror and cascode devices leave saturation at the crossings.
     - minor
     - The NMOS cascode bias follows the sinks' degeneration drop, and the PMOS cascode bias
       moved to 140 kOhm with a 112/2 um diode. xmp1, the cascode on the mirror's diode side,
       may sit at the edge because no signal node sees its output resistance. A standard-Vt
       mirror lost the operating point at ss_cold.
     - opamp_op bench in the records, on the schematic
     - 60 mV or more everywhere but ff_hot_rc_high in low-power mode, where xmp2 keeps 44 mV
       and xmp1 sits at the edge (margins below)
   * - DR-17
     - The model's input noise is the op-amp's own fit of white and flicker noise, so it leaves
       out the pseudo-resistor and junction noise on p and n. At tt it reads 2.7 uVrms over
       0.5 Hz to 2 kHz where the transistor channel reads 3.7 uVrms.
     - minor
     - None in the model. The noise rows are judged on the transistors, and the datasheet and
       doc/model_records.rst say that the model's noise reads low.
     - rows noise_wb, noise_lp on the channel
     - open, written down
   * - DR-18
     - The mode register's shift chain holds only 0.11 ns of hold slack at the fast corner
       after routing.
     - minor
     - The flow repairs hold at both corners with a 0.1 ns margin, and the gate-level bench runs
       the synthesised netlist with unit delays. Hold is judged at ff_n40C_1v95, the kit's
       fastest Liberty.
     - row flow_hold (logic_flow bench)
     - met (0.113 ns)
   * - DR-19
     - A slip in the NMOS cascode bias resistor (11 um for 110 um) drops the op-amp's
       low-power open-loop gain from 91 to 54 dB, and the model tracks it, so the model row
       alone cannot catch a circuit fault.
     - major
     - The planted fault cascode_bias_resistor is judged by gain_lp, which falls to 38.4 dB at
       tt, not by the model rows.
     - planted fault cascode_bias_resistor; row gain_lp
     - met

Review of the signed-off channel
--------------------------------

The signed-off channel (commit f90d915) was read again for a patch that records for days.
DR-20 to DR-25 are its findings. Figures of the fixes come from ``signoff sim`` on the working
tree before commits 5854039 to 6eabe67 (benches named in each row, nominal matching unless a row
says samples) and from the clean-clone CI run at 6eabe67, which gave the same figures where both
ran (doc/failures.rst, "CI time and make typical in CI").

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-20
     - With settle open and no stand-ins the channel's own operating point put out hundreds of
       millivolts from vdd/2, or a rail, at 85 C and at tt at 60 C: the old element's out-side
       isolator passed about a femtoampere against picosiemens of junction on n.
     - critical
     - The element's gate comes from prbias, a five-element replica held at a reference
       junction's leakage, so the element tracks the junctions on p and n. dc_hold in the CI run
       at 9fce4a2: out within 12.5 mV of vdd/2 over 30 samples at ff_hot and ff_hot_rc_high in
       both modes, and 14.2 mV at tt and 60 C. At 27 and 37 C 12 of 120 mismatch runs find no
       operating point in ngspice; the other 108 are within 12.1 mV.
     - dc_hold bench, rows dc_hold_hot, dc_hold_tt, dc_hold_room and their _converged rows
     - met at ff_hot, ff_hot_rc_high and tt at 60 C; dc_hold_room in signoff/pending
   * - DR-21
     - A clipping 20 mV pulse or a 700 mV pacemaker pulse left out at a rail at ff_hot, and a
       700 mV pulse left a 237 uV input-referred step at tt.
     - critical
     - spice/recover.spice closes the settle switches for 3.2 to 4.2 ms after out last left a
       window of 9/22 of vdd about vcm (0.66 V at 1.62 V), then opens them. The first timer's
       hold ended just after a 2 ms pulse's trailing edge at tt and ff_hot, while the electrodes
       still carried the input capacitors' charge (305 uV at tt in the CI run at 6eabe67). Its
       rebuild (commit 89a74b5) fills the hold node on a 1 us trip, copies its sink from like
       units and uses a MOS hold capacitor, so the hold ends at least 1.2 ms after the trailing
       edge. Overload bench at the five corners in the CI run at 9fce4a2: 700 mV pulse 33.8 uV,
       100 mV pulse 11.6 uV and 20 mV clip 11.1 uV at most.
     - recover and overload benches, rows recover_*, pace_*, clip_*
     - met
   * - DR-22
     - After a lasting 100 mV electrode step out stayed at the rail, with only a millihertz
       lower corner to bring it back.
     - critical
     - recover, as DR-21. step bench: out within 5.0 mV of its value before a lasting 300 mV
       step, 250 ms after it, at tt and ff_hot in both modes.
     - rows step_wb, step_lp; planted fault recover_watches_vcm
     - met
   * - DR-23
     - Every row was measured within 135 ms of a settle pulse and with inputs of 5 mV or less.
     - major
     - dc_hold solves the operating point itself; the records run 120 s after the settle pulse
       (``make records``, bench hold_long); the quiet rows count recover's fires during the 5 mV
       sine and pulse.
     - rows dc_hold_*, quiet_sine, quiet_pulse; records hold_*
     - met where dc_hold is met; the 120 s records are below
   * - DR-24
     - Documents cited runs that are not in main's history, and kept stale figures.
     - major
     - The review table's figures now name the CI run at 971d68e or a run on the working tree;
       DR-3, DR-4 and the second review's case 3 have their true status; the stale lower corner,
       Miller capacitance and noise figures of DR-1, DR-5, DR-7 and 2nd-2 were replaced. The
       README's tables and the datasheet's table were written again from the CI run at 9fce4a2.
     - this file, doc/failures.rst, doc/datasheet.rst, README.md
     - partly met: doc/failures.rst was read again in full, and a note that credited its
       figures to a commit that does not give them now names its run; most notes name runs on
       working trees before a named commit, which are not runs in main's history
   * - DR-25
     - ``make typical`` stopped after 25 s on opamp_loop's undefined mode and at the first
       failing bench.
     - major
     - make typical runs every bench of every configuration at tt, in both modes where a bench
       has them, goes on past a failure, and judges each group as signoff run does, so only a
       failed run or a miss that is not pending fails it; a test checks that it names every
       bench, and CI runs it.
     - tests/test_typical.py, .ci/run
     - met until issue 16: make typical at 27b562f in a clean clone ended with exit 0, and so did
       the CI run at 9fce4a2, which ran it. Since issue 16 CI no longer runs it (DR-31): the
       test still checks its bench list and its verdict, but no CI run shows that it runs

Review of the operating-point and recovery work
-----------------------------------------------

The review of main at 93e4f5f read the channel for what happens after a release and at
start-up. DR-26 to DR-32 are its findings. Figures of the fixes come from ``signoff sim`` on the
working tree before commit e2e8444 at the five corners with nominal matching, where a row says
so, and from the clean-clone CI run named at the end of this section otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 16 10

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-26
     - Every release of the settle switches stored the instantaneous input on Cin. Under a
       5 mV-peak 50 Hz sine a recover trip was followed by a trip every 10 ms, 17 in 170 ms at
       tt, and an rst_n release at a crest by 34 in 345 ms.
     - critical
     - spice/restore.spice: after every release of settle_all an NMOS and a PMOS element across
       Cf, and a copy from p to vcm, start strong and fade as their gates ramp to the rails, so
       the lower corner falls from kHz to below 0.01 Hz within 70 ms and the elements let go
       after 55 to 130 ms. The chatter bench counts no fire after the step's trip or after the
       rst_n release, and out's mean ends within 24.2 mV of vdd/2, at the five corners in both
       modes.
     - chatter bench, rows chatter_step, chatter_reset, restore, restore_tt, quiet_sine_crest;
       planted fault restore_on_register_settle
     - met
   * - DR-27
     - prbias had no start-up: its reference node sat 645 mV below vcm and the element's gate at
       vdd through every transient row at tt and ss_cold, and for the first 65 ms at ff_hot.
     - critical
     - While the register's settle is asserted a T-switch makes prbias's amplifier a follower
       that puts the reference node on vcm. 1 ms after the release the node is within 2.3 to
       3.9 mV of vcm at the five corners, and within 3.9 to 4.4 mV after the rst_n pulse that
       follows a step from 1.62 to 1.98 V. The transient rows now run with the element on.
     - startup bench, rows startup_release, startup_step
     - met for the reference node; the review's gate criterion (within 20 mV of its operating
       value 1 ms after the release) is met at ff_hot only: at tt the gate is about 35 mV short
       of its value 2.8 ms after the release
   * - DR-28
     - The low-power forcing during settle sat in the bias block that a second channel would
       share, so one channel's recovery would have moved the other's op-amp.
     - major
     - A distributor of the channel's own (spice/distributor.spice) holds the mode gate and
       every mode-dependent line, so settle forces the low-power currents on this channel's
       op-amp alone. Without the forcing the settle loop had 45.5 degrees at ss_cold_rc_low,
       so the forcing stays; with it pm_settle reads 61.3 degrees there.
     - loop bench, rows pm_settle_wb, pm_settle_lp; planted fault cascode_bias_resistor
     - met for one channel; the pair's rows come with the second channel's issue
   * - DR-29
     - A marginal low-edge trip held settle for 1.05 ms against 3.2 ms for a hard trip.
     - major
     - A starved inverter stretches each trip by about 4 us, which fills the hold capacitor to
       vdd however short the trip; the register's settle blocks trips. The recover bench trips
       each edge with a 1 us spike as well as its ramps, and the hold rows take all of them.
     - recover bench, rows recover_hold_min, recover_hold_max
     - met
   * - DR-30
     - The planned respiration carrier would be sampled by every release and put channel 1
       into recovery.
     - major (plan)
     - The restore phase of DR-26 brings out back to the signal's mean after any release. The
       carrier path itself, its amplitude at out and its own release rows belong to the
       respiration issue.
     - chatter bench here; the respiration issue's resp_quiet row
     - open until the respiration path is built
   * - DR-31
     - CI ran 102 minutes on an 8-core 2.0 GHz machine and failed: every function run crossed
       its 10-minute limit, with make typical beside the sign-off.
     - major
     - Every time-out is a hang guard of 30 minutes. The sign-off takes every core, with the
       tests beside it and the two configurations side by side, and make typical, which repeats
       every bench at tt, is left out of CI. The benches whose rows need the register's state
       hold its outputs (benches/channel_held.inc, channel_held_dc.inc), which made the chatter
       deck 4.6 times faster and the supply deck three times, with the same figures; the
       function bench keeps the register and its frames at every corner.
     - .ci/run, Makefile
     - met on this machine: the clean-clone run at e59f408 took 27.2 minutes on 8 cores and
       ended with exit 0; no run on a slower machine was made
   * - DR-32
     - A lasting common-mode step on both electrodes set the op-amp's input common mode for
       hours: at ss_cold +300 mV left p 292 mV above vcm and the gain 0.36 dB low.
     - major
     - spice/cmwatch.spice trips recover when p and n stay outside 2/22 of vdd about vcm for 8
       to 30 ms; recover's hold puts them back on vcm. The cm_step bench reads the gain within
       0.037 dB of its value before a +300 or -300 mV step, after one trip, at the five corners
       in both modes.
     - cm_step bench, rows cm_step_wb, cm_step_lp, cm_step_trips
     - met
   * - DR-33
     - Device mismatch undoes the gp trim, so some samples at ss_cold_rc_low, low-power, leave
       out's mean beyond 50 mV.
     - minor
     - No circuit change. The documents say the figure holds on nominal devices.
     - chatter bench, nominal devices only
     - documented

The clean-clone CI run at e59f408, with an empty HOME on 8 cores, ended with exit 0 in 27.2
minutes: SIGNOFF OPEN for the channel, whose only open rows are dc_hold_room and its convergence
row in signoff/pending, with the five planted faults caught, and SIGNOFF PASS for the op-amp. It
reads chatter_step and chatter_reset 0, restore 24.2 mV, quiet_sine_crest 0, startup_release
3.88 mV, startup_step 4.01 mV, cm_step_wb 0.027 dB, cm_step_lp 0.037 dB, cm_step_trips 1,
pm_settle 61.3 degrees, recover_hold 3.23 to 4.18 ms and mode_change_offset 3.03 mV, each the
worst over its corners and modes.

Lesser points of the same review: the datasheet now says that a lead pulled away looks like a
quiet trace, so the SoC needs its own lead-off detection, and that iref must run before rst_n is
released. A change of the mode pin now starts recover's hold (row mode_change_offset). The
operating point at 27 and 37 C is in the section above and in doc/failures.rst ("Operating point
not solved at tt and 27 or 37 C").

Records outside CI
------------------

``make records`` runs the rows that are too long for CI. Gain, injection
and the settle-loop margin take 30 fixed-seed mismatch samples at ss_cold and ff_hot, and the
output offset takes 30 at the two passive crossings. The saturation margins are those of the
op-amp's schematic, since the extraction renumbers its devices.

Saturation margins of the op-amp's schematic, vds less vdsat in mV, the least of each group
(``signoff sim signoff/records/records.toml opamp_op --schematic``). These records and the
mismatch records below were run on a commit that is not in main's history, and have not been
repeated on main. The diode-side cascode xmp1 is printed apart and counts in no least margin.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - tail
     - sinks
     - cascodes
     - mirror
     - xmp1
   * - tt, wide-band / low-power
     - 453 / 547
     - 89 / 104
     - 212 / 232
     - 92 / 158
     - 242 / 145
   * - ss_cold, wide-band / low-power
     - 168 / 248
     - 111 / 120
     - 280 / 305
     - 122 / 176
     - 452 / 368
   * - ff_hot, wide-band / low-power
     - 713 / 822
     - 67 / 85
     - 162 / 101
     - 60 / 113
     - 59 / -30
   * - ff_hot_rc_high, wide-band / low-power
     - 712 / 821
     - 115 / 132
     - 90 / 44
     - 114 / 134
     - 2 / -66
   * - ss_cold_rc_low, wide-band / low-power
     - 169 / 249
     - 70 / 80
     - 339 / 351
     - 72 / 127
     - 502 / 418

Long operating-point records (DR-23): the whole channel powered up, settle pulse from rst_n,
electrodes through 10 kOhm to vdd/2, logic idle, then 120 s of transient; out's distance from
vdd/2 in mV, worst of 10 fixed-seed mismatch samples, from the two hold_long commands of ``make
records`` and the same command at tt with ``--at temp=27``, run at commit fa39795 (``signoff sim
signoff/records/records.toml hold_long --corner ff_hot --at temp=85``, and ``--corner tt --at
temp=37`` and ``--at temp=27``, each with ``--at mode=1,0``). Every one of the 60 samples stays
within 50 mV.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - 1 s
     - 10 s
     - 30 s
     - 60 s
     - 120 s
   * - ff_hot, wide-band
     - 15.1
     - 15.4
     - 15.4
     - 15.4
     - 15.4
   * - ff_hot, low-power
     - 16.8
     - 15.5
     - 15.6
     - 15.6
     - 15.6
   * - tt at 37 C, wide-band
     - 15.5
     - 15.6
     - 14.8
     - 13.8
     - 12.9
   * - tt at 37 C, low-power
     - 16.2
     - 16.5
     - 16.0
     - 15.3
     - 18.5
   * - tt at 27 C, wide-band
     - 15.2
     - 16.5
     - 18.2
     - 20.5
     - 23.5
   * - tt at 27 C, low-power
     - 15.9
     - 16.9
     - 17.9
     - 19.0
     - 21.0

At tt out still moves after 120 s, because the elements there pass femtoamperes: at 27 C the worst
of each mode is still rising, and at 37 C in low-power mode the worst rose again between 60 and
120 s, so the records do not show where those end. At ff_hot the worst of each mode moves by less
than 0.2 mV from 10 to 120 s.

Mismatch records, worst of the fixed-seed samples (``make records`` and the same commands run
apart, with the op-amp extracted). The injection run was cut short by the end of the session.
At ff_hot in low-power mode 22 of its 30 samples had finished, and at ss_cold in wide-band mode
sample 9 was still in its transient after 70 minutes, so those two lines are the worst of the
samples that finished. Sample 9's slow transient is not explained yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner, mode
     - Samples
     - Worst
     - Limit
   * - gain
     - ss_cold, wide-band / low-power
     - 30 / 30
     - 39.984 / 39.972 dB
     - 39.5 to 40.5 dB
   * - gain
     - ff_hot, wide-band / low-power
     - 30 / 30
     - 39.966 / 39.935 dB
     - 39.5 to 40.5 dB
   * - injection less electrode gain
     - ss_cold, wide-band / low-power
     - 29 / 30
     - -0.005 / 0.005 dB
     - within 0.2 dB
   * - injection less electrode gain
     - ff_hot, wide-band / low-power
     - 30 / 22
     - 0.096 / 0.102 dB
     - within 0.2 dB
   * - settle-loop phase margin
     - ss_cold and ff_hot, both mode pins
     - 60
     - 65.2 deg (ff_hot)
     - at least 55 deg
   * - output offset after settle
     - ff_hot_rc_high and ss_cold_rc_low, both modes
     - 120
     - 25.0 mV (ff_hot_rc_high, low-power)
     - at most 50 mV

gmin comparison (DR-2)
----------------------

The ac and noise benches were run at gmin 1e-15 (the project setting) and at 1e-16, at commit
5407b8d. The lower corner at tt lies below the 1 mHz start of the sweep in both cases. No
figure moves by more than 0.05%.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - gain (dB)
     - f_low (Hz)
     - f_high (Hz)
     - noise (uVrms)
   * - tt, wide-band, 1e-15 / 1e-16
     - 39.9668 / 39.9668
     - < 0.001 / < 0.001
     - 3956.43 / 3956.38
     - 2.7260 / 2.7253
   * - tt, low-power, 1e-15 / 1e-16
     - 39.9353 / 39.9353
     - < 0.001 / < 0.001
     - 1413.44 / 1413.42
     - 2.1458 / 2.1450
   * - ff_hot, wide-band, 1e-15 / 1e-16
     - 39.9355 / 39.9355
     - 0.06837 / 0.06839
     - 4192.98 / 4192.98
     - 4.3952 / 4.3946
   * - ff_hot, low-power, 1e-15 / 1e-16
     - 39.8621 / 39.8621
     - 0.06809 / 0.06812
     - 1586.72 / 1586.72
     - 3.9878 / 3.9871
