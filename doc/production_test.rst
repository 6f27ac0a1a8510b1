Production test
===============

We test the channel through its test port, atb and the supply alone. ``tools/production_test.py``
plays a tester vector file on the transistor channel in ngspice and judges the gain through the
test injection and the supply current in both modes::

   make production-test
   python3 tools/production_test.py tests/cases/production/nominal.vec --out build/production

The channel is spice/biopreamp.spice with its schematic blocks and the routed mode register, on
the kit's library at the corner given (tt by default). The tester drives each logic pin through
two kit inverters and atb through 1 kOhm, the electrodes sit at mid-supply behind
10 kOhm || 47 nF, and out drives 22 kOhm || 13.5 pF.

Vector files
------------

A vector file holds one event a line, sorted by time. Times are in seconds and levels in volts,
and ``#`` starts a comment. tools/production_vectors.py writes the nominal file.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``TIME PIN LEVEL``
     - drives PIN to LEVEL from TIME, over the pin's edge time
   * - ``TIME measure idd DURATION``
     - mean supply current over DURATION, in normal mode
   * - ``TIME measure out DURATION``
     - mean output voltage over DURATION, in inject mode

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Levels
   * - vdd
     - 20 us
     - 0 to 2 V
   * - mode, rst_n, test_clk, test_data
     - 1 ns
     - 0 to 2 V
   * - atb
     - 1 us
     - ``open``, 0 to 2 V, ``sense`` (read atb and hold it there), ``sense+OFFSET``

Sequence
--------

The nominal file powers the channel in wide-band mode, releases rst_n after 220 us and measures
the supply current. It loads the bias-monitor frame, reads vcm on atb, holds atb there and loads
inject. 100 ms after the rst_n release, once the restore phase that follows every release has
faded, it steps atb by +50 mV and back, with a 1 ms output window before and after each step.
Next it sets the mode pin low, pulses rst_n for 220 us, and repeats the current measurement and
the injection in low-power mode with atb still on the reading, again 100 ms after the release.
An atb step inside the restore phase is partly taken by the phase's element across Cf: at 2 ms
after the release the wide-band gain read -61.7 dB. The script checks that rst_n
stays low for 200 us after every supply or mode change, and it decodes the frames so that each
measurement falls in the mode it needs.

Figures and limits
------------------

The gain is 20 log10 of the output step over one hundredth of the atb step. out must move against
atb, because the test capacitor sits on n. Each figure is the worst of its measurements, and its
limits are read from the specification's rows in signoff/biopreamp.limits.toml.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
   * - gain through injection, wide-band
     - gain_wb
     - 39.5 to 40.5 dB
   * - gain through injection, low-power
     - gain_lp
     - 39.5 to 40.5 dB
   * - supply current, wide-band
     - idd_wb
     - at most 120 uA at 1.8 V and 27 C
   * - supply current, low-power
     - idd_lp
     - at most 50 uA at 1.8 V and 27 C

The script exits 0 when all four figures pass and 1 on a failed limit. It exits 2 on a missing
or garbled vector file, a failed simulation or a measurement that cannot be made.
