hairline-biopreamp datasheet
============================

hairline-biopreamp is one biopotential preamplifier channel, hard IP for SKY130. It amplifies a
capacitively coupled electrode pair by 40 dB with at most 5 uVrms of input-referred noise, and a
mode pin trades bandwidth for supply current: wide-band mode passes pacemaker pulses to 2 kHz,
low-power mode covers ECG and EEG to 250 Hz on about 19 uA. A keyed serial test port injects a
test step, shorts the inputs or puts the common-mode reference on an analog test bus, so the
channel can be tested through four pins.

Block diagram
-------------

::

   inp --||Cin (100 u)-- p ---+---||Cf (1 u)-- vcm     +-------------+
                              +---pseudo-R --- vcm     |             |
                              +---------------------> +|   op-amp    |--+--> out
   inn --||Cin (100 u)-- n ---+---------------------> -|             |  |
                              +---||Cf (1 u)------------------------------+
                              +---pseudo-R ---------------------------+
                              +---||Ctest (1 u)-- vcm, or atb in inject mode
      settle switches across both pseudo-resistors, closed by settle or by recover, which
      watches out, the mode pin and (through the common-mode watch) p and n;
      restore elements across Cf and from p to vcm that fade after every release;
      input short between inp and inn

   iref --> cascoded mirror --> mode-programmed distributor --> op-amp tail and output stage
   mode --------------------------^                    vcm and window divider, element gate bias
   test_clk, test_data, rst_n --> mode register --> settle, short_en, inject_en, monitor_en

The unit (u) is one 12.1 um square cap_mim_m3_1 of 300 fF, so the gain is the unit ratio of 100
at every capacitor corner. The op-amp is a PMOS-input folded cascode with a Miller-compensated
class-AB output stage. The distributor scales its input-stage and output-stage currents by the
same ratio, about 3, between the modes. With the Miller and load capacitances fixed, a constant
ratio of output to input transconductance holds the phase margin while the bandwidth follows the
current.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - electrode pair, biased at mid-supply outside the channel
   * - out
     - out
     - 22 kOhm to mid-supply with 13.5 pF at most
   * - atb
     - inout
     - analog test bus, shared with other blocks
   * - iref
     - in
     - 1 uA reference current, sourced into the pin
   * - mode
     - in
     - 1 selects wide-band, 0 selects low-power
   * - test_clk, test_data
     - in
     - serial test port, data sampled on the rising edge, 10 MHz at most
   * - rst_n
     - in
     - asynchronous reset, low selects normal mode and closes the settle switches
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 85 C

Test port
---------

A frame is 14 bits, shifted in first bit first on rising edges of test_clk: the key 0xA6 (most
significant bit first), the settle bit, mode[1], mode[0], and then those three bits inverted. The
register loads on the edge where the last 14 bits form a valid frame, so a frame may follow
another with no gap, and a wrong key or check bit leaves the register as it was. rst_n low
clears it to normal mode with settle asserted.

.. list-table::
   :header-rows: 1

   * - mode[1:0]
     - Mode
     - Effect
   * - 00
     - normal
     - test capacitor on vcm, atb disconnected
   * - 01
     - inject
     - test capacitor on atb, so a step of V on atb gives the output step of an electrode step of V/100
   * - 10
     - inputs shorted
     - inp and inn joined ahead of the input capacitors
   * - 11
     - bias monitor
     - atb carries vcm

The settle bit holds the settle switches closed while it is set, as rst_n low does.

Electrical characteristics
--------------------------

The table is written by ``tools/datasheet_table.py`` from the values that one ``signoff run`` of
each configuration left in build/signoff. Each row gives the least, the typical (tt) and the
greatest value over its corners and samples. The source column says whether the figure comes
from the schematic, from the channel with the op-amp's extraction, or from the model bench.
Every row is met except the two operating-point rows at tt and 27 or 37 C (dc_hold_room and its
convergence row). There ngspice finds no operating point in 10 of the 120 mismatch runs, and the
figure of its transient fallback (up to 638 mV) stands for them; the 110 runs that converge hold
out within 14.2 mV of vdd/2 (CI run at e59f408). The 120 s transient records at 37 C, run on an
earlier channel before issue 16, kept out within 18.5 mV.

.. include:: datasheet_table.rst

Application notes
-----------------

**Settle pulse.** rst_n must stay low, or a frame must keep the settle bit set, for at least
200 us after the supply, iref, the mode pin and the electrode potentials are stable. iref must
be running before rst_n is released: every current of the channel, recover's and the restore
phase's included, is copied from it, and the pulse also starts the feedback element's bias,
which without it stays off for minutes at room temperature. The settle switches join n to out
and p to vcm, and the op-amp comes to its own offset. Without the pulse a few millivolts between
p and n reach out a hundred times larger. Pulse rst_n after power-up and after each step of the
supply. A change of the mode pin settles the channel by itself, as an overload does (below). The
switches open 17 to 55 us after settle is released.

**Restore phase.** Every release of the settle switches, after rst_n, the settle bit or a
recovery, stores the electrodes' instantaneous input on the input capacitors. Each release is
therefore followed by a restore phase: elements across Cf and from p to vcm start strong and fade
over 55 to 130 ms, so out returns to the signal's mean on nominal devices. Device mismatch can
leave the mean more than 50 mV away at ss_cold, where it stays for hours. The channel's lower
corner falls from kilohertz to its final millihertz within about 70 ms. Signals in the first
100 ms after a release are high-passed; a measurement through the test port waits 100 ms after a
release.

**Overload recovery.** The channel restores itself. When out leaves a window of 9/22 of vdd about
vcm (0.66 V at 1.62 V, 0.81 V at 1.98 V), recover closes the settle switches at once and holds
them for 3.2 to 4.2 ms after out last left the window, then opens them as after a settle pulse
(recover bench at the five corners on 1.62 and 1.98 V, CI run at e59f408). A 5 mV signal never
trips it. While recover holds, out sits near vdd/2 and carries no signal, so the SoC sees a flat
stretch of a few milliseconds after a pacemaker pulse, a clipping artefact or a re-seated
electrode. A pulse of up to 2 ms trips recover at its leading edge, and the switches open at least
1 ms after its trailing edge, once the electrodes have given back the input capacitors' charge.
Once the restore phase that follows the release is over, the baseline is within 6.3 uV
input-referred of its level before a 700 mV, 2 ms pulse (overload bench, 150 ms after recover's
release, at the five corners in the CI run at e59f408). A pulse longer than the hold trips
recover again at its trailing edge, but one of 2.4 to 4.2 ms, longer than a pacemaker's, can end
less than 1 ms before the switches open and leave a larger step. No register bit shows a recovery;
the SoC can see it as out resting at vdd/2. The model has no recovery.

A change of the mode pin starts the same hold, so the channel settles at the new bias without an
rst_n pulse. A lasting common-mode step on both electrodes, such as a re-seated electrode pair,
trips it too once p and n have stayed more than 2/22 of vdd from vcm for 8 to 30 ms; mains
common mode that crosses that window for part of each period does not.

**Lead-off.** A lead pulled away drives out to a rail, recover brings it back to vdd/2 one hold
later, and the restore phase then holds it at the mean: the trace looks quiet, not broken. The
channel does not detect lead-off, so the SoC needs its own lead-off detection, for example a
current into each electrode watched at the electrode pins.

**Test modes.** Load a mode with one frame and return with a frame of mode 00, or with rst_n.
Before inject mode, read vcm in bias-monitor mode and park atb there through the tester's
source, because any difference between atb and vcm steps out when the test capacitor moves to
atb. Leaving inject or shorted mode disturbs the inputs by the charge of a switch, so allow a
settle pulse before measuring electrode signals again.

**Test bus.** Another block may hold atb anywhere from 0 V to vdd while the channel is in normal
mode. The atb-facing switches are narrow, long lvt gates, and with atb at either rail through
1 kOhm the output moves by less than the offset row's 50 mV and vcm by less than 5 mV at every
corner.

**Production test.** ``tools/production_test.py`` plays a tester vector file on the transistor
channel in ngspice (doc/production_test.rst). The nominal sequence powers the channel in
wide-band mode, releases rst_n after 220 us and measures the supply current. It loads the
bias-monitor frame, reads vcm on atb, holds atb there and loads inject. It steps atb by +50 mV
and back and takes the gain from the output steps. It then repeats the current and the injection
in low-power mode. Gain through injection is judged against the midband gain rows, and the
currents against the supply current rows.

Layout
------

The op-amp core with its Miller capacitors is drawn by layout/opamp.tcl from the kit's Magic
device generators, with a common-centroid input pair. It measures 205.5 um by 193.3 um
(39,707 um2) and passes Magic DRC, the kit's KLayout deck and netgen LVS in
``signoff run signoff/opamp.toml``. The capacitor array, the bias block, the switches and the
mode register are not drawn yet, and are simulated as schematics with estimated wire and
bottom-plate loads. The mode register is routed by the kit's OpenROAD flow on sky130_fd_sc_hd
(flow/) and simulated from its routed netlist.

.. image:: opamp_layout.png

Curves
------

The curves are drawn by ``tools/datasheet_plots.py`` from the same run as the table.

.. image:: datasheet_gain.png

.. image:: datasheet_noise.png

.. image:: datasheet_function.png

Behavioural model
-----------------

model/biopreamp.va is a Verilog-A model of the channel for OpenVAF. Its gain follows the unit
ratio and the op-amp's open-loop gain, its lower corner the pseudo-resistor's conductance and
Cf, its upper corner the op-amp's gain-bandwidth over the noise gain, and it has the op-amp's
white and flicker input noise, each mode's supply current, the output swing and the injection
path. The model bench derives every parameter at each corner from block simulations of the
op-amp with its bias, the feedback element and one capacitor unit, and compares the model's
midband gain with the transistors' (rows model_wb and model_lp). The model's noise leaves out
the pseudo-resistor and junction noise, so it reads below the transistor noise rows.
doc/model_records.rst holds a 10 s ECG-like record and a full-band noise spectrum run on it.
