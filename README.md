# hairline-biopreamp

hairline-biopreamp is a programmable biopotential preamplifier channel, hard IP on SKY130 for a
wearable ECG and EEG patch SoC. It amplifies a capacitively coupled electrode pair by 40 dB with
at most 5 uVrms of input-referred noise. A mode pin trades bandwidth for power: wide-band mode
passes pacemaker pulses to 2 kHz, and low-power mode covers ECG and EEG to 250 Hz on a few tens
of microamps. A keyed serial test port selects test injection, shorted inputs and a bias monitor
on an analog test bus.

```
 inp --||Cin-- p --+-- Cf+ to vcm, pseudo-resistor to vcm, dummy test unit to vcm
        |          +------------------------------> +  op-amp ---+---> out (22k || 13.5p to mid-supply)
 short  |          +------------------------------> -            |
 switch |          |                                             |
 inn --||Cin-- n --+--||Cf---------------------------------------+
                   +--pseudo-resistor----------------------------+
                   +--||Ctest-- test switch -- vcm or atb
 settle T-switches sit across both pseudo-resistors; restore elements across Cf and from p to
 vcm fade over about 100 ms after every release of the switches

 iref --> bias (cascoded mirror, vcm) --> distributor (mode, settle_all) --> op-amp currents
 out, mode edge, cmwatch (p, n) --> recover --+
 test_clk, test_data, rst_n --> mode_reg -----+--> settle_all --> settle switches, restore
                                mode_reg --> short, inject, monitor
```

## Results

All figures are from one run of `.ci/run` (`make -j2 check`) in a clean clone at commit e59f408
with an empty HOME, in 27.2 minutes on 8 cores. The op-amp is simulated as its Magic extraction
(capacitance only) in every channel bench, and the other blocks as schematics with estimated wire
and bottom-plate loads. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot
(1.98 V, 85 C), with resistors and capacitors at their matching corners, and two crossings with
the passives against the process: ff_hot_rc_high and ss_cold_rc_low. Each figure is the worst over
the corners. CMRR is the worst of 30 fixed-seed mismatch samples at tt, ss_cold and ff_hot, and
the margin is the figure's distance from its limit.

| Row | Specification limit | Figure | Worst at | Margin | Plan target |
|---|---|---|---|---|---|
| Whole channel gain, transient, tt | 39.5 to 40.5 dB | 39.96 dB | tt | 0.46 dB | 40 +/- 0.15 dB |
| Whole channel gain, transient | 39.5 to 40.5 dB | 39.92 dB | ff_hot_rc_high | 0.42 dB | 40 +/- 0.15 dB |
| Midband gain, wide-band | 39.5 to 40.5 dB | 39.97 dB | ff_hot | 0.47 dB | 40 +/- 0.15 dB |
| Midband gain, low-power | 39.5 to 40.5 dB | 39.93 dB | ff_hot_rc_high | 0.43 dB | 40 +/- 0.15 dB |
| Lower corner, wide-band | at most 0.5 Hz | 0.243 Hz | ff_hot | 0.257 Hz | 0.3 Hz at ff_hot |
| Lower corner, low-power | at most 0.5 Hz | 0.242 Hz | ff_hot | 0.258 Hz | 0.3 Hz at ff_hot |
| Upper corner, wide-band | at least 2 kHz | 2.56 kHz | ff_hot_rc_high | 0.56 kHz | 4 kHz |
| Upper corner, low-power | at least 250 Hz | 855 Hz | ff_hot_rc_high | 605 Hz | 1 kHz |
| Input noise, wide-band, 0.5 Hz to 2 kHz | at most 5 uVrms | 4.32 uVrms | ff_hot | 0.68 uVrms | 3.5 uVrms |
| Input noise, low-power, 0.5 to 250 Hz | at most 5 uVrms | 3.92 uVrms | ff_hot | 1.08 uVrms | 3.5 uVrms |
| Loop phase margin, wide-band | at least 55 deg | 89.9 deg | ss_cold_rc_low | 34.9 deg | 70 deg |
| Loop phase margin, low-power | at least 55 deg | 90.0 deg | ss_cold_rc_low | 35.0 deg | 70 deg |
| Margin difference between modes (stretch) | at most 5 deg | 0.30 deg | ff_hot_rc_high | 4.70 deg | |
| CMRR at 50 Hz, wide-band | at least 60 dB | 73.6 dB | ss_cold | 13.6 dB | 70 dB |
| CMRR at 50 Hz, low-power | at least 60 dB | 77.5 dB | ss_cold | 17.5 dB | 70 dB |
| Test gain less electrode gain, wide-band | within 0.2 dB | 0.069 dB | ff_hot | 0.131 dB | 0.05 dB |
| Test gain less electrode gain, low-power | within 0.2 dB | 0.074 dB | ff_hot | 0.126 dB | 0.05 dB |
| Supply current at 1.8 V and 27 C, wide-band | at most 120 uA | 45.2 uA | ff process | 74.8 uA | 60 uA |
| Supply current at 1.8 V and 27 C, low-power | at most 50 uA | 19.5 uA | ff process | 30.5 uA | 25 uA |
| Op-amp phase margin alone, both feedback states (signoff/opamp.toml) | at least 55 deg | 61.3 deg | ss_cold_rc_low | 6.3 deg | |
| Model midband gain less transistor gain, wide-band | within 0.2 dB | 0.0024 dB | ff_hot | 0.198 dB | |
| Model midband gain less transistor gain, low-power | within 0.2 dB | 0.0031 dB | ff_hot | 0.197 dB | |
| Mode register bench, failed checks (RTL and synthesised netlist) | 0 | 0 | | | |
| Mode register reset test, unknown outputs | 0 | 0 | | | |
| Routed mode register, setup slack at slow and fast corners | at least 0 ns | 17.34 ns | slow | 17.34 ns | |
| Routed mode register, hold slack at slow and fast corners | at least 0 ns | 0.113 ns | fast | 0.113 ns | |
| Routed mode register, routing DRC and antenna violations | 0 | 0 | | | |

The noise and the test-injection difference moved with the restore block of issue 16, whose
isolators add junctions on p and n (doc/failures.rst, "Figures moved by the element's start-up,
the restore phase and the common-mode watch").

Rows of the project's own (all of them, with least, typical and greatest values, are in the
datasheet's table, doc/datasheet_table.rst):

| Row | Limit | Figure | Worst at | Margin |
|---|---|---|---|---|
| Output offset from vdd/2 after the settle pulse, 30 samples at tt, ss_cold, ff_hot | at most 50 mV | 3.64 mV | ss_cold, low-power | 46.4 mV |
| Output offset at the passive crossings | at most 50 mV | 0.75 mV | ff_hot_rc_high, low-power | 49.2 mV |
| Lower corner at ff_hot on a 1.62 V supply | at most 0.5 Hz | 0.253 Hz | wide-band | 0.247 Hz |
| Residual gain with the inputs shorted | at most -30 dB | -34.5 dB | ss_cold_rc_low | 4.5 dB |
| Loop phase margin with the settle switches closed | at least 55 deg | 61.3 deg | ss_cold_rc_low | 6.3 deg |
| Output offset 50 ms after a mode change with no rst_n pulse | at most 50 mV | 3.03 mV | ff_hot_rc_high | 47.0 mV |
| Output offset with atb held at 0 V or vdd through 1 kOhm | at most 50 mV | 1.23 mV | ff_hot, low-power | 48.8 mV |
| vcm shift with atb held at 0 V or vdd through 1 kOhm | at most 5 mV | 0.61 mV | ss_cold | 4.39 mV |
| THD, 5 mV-peak sine at 40 Hz, wide-band | at most 0.2% | 0.022% | ff_hot_rc_high | 0.178% |
| THD, 5 mV-peak sine at 40 Hz, low-power | at most 0.2% | 0.182% | ff_hot_rc_high | 0.018% |
| Output mean shift under that sine, wide-band | at most 10 mV | 5.77 mV | ff_hot | 4.23 mV |
| Output mean shift under that sine, low-power | at most 10 mV | 6.07 mV | ff_hot | 3.93 mV |
| Baseline 50 ms after a 5 mV, 2 ms pulse, input-referred | at most 20 uV | 3.83 uV | ff_hot | 16.2 uV |
| Output peak of that pulse | at least 0.45 V | 0.499 V | ff_hot | 0.049 V |
| CMRR with 100 mV peak of 50 Hz on both electrodes, wide-band, 4 samples | at least 60 dB | 73.2 dB | ss_cold | 13.2 dB |
| The same, low-power, 4 samples | at least 60 dB | 79.5 dB | ss_cold | 19.5 dB |
| The same at the passive crossings | at least 60 dB | 84.7 dB | ff_hot_rc_high | 24.7 dB |
| Output-stage ratio against tail ratio between modes | at most 5% | 2.48% | ss_cold | 2.52% |
| Own operating point, out from vdd/2, 30 samples at ff_hot and ff_hot_rc_high | at most 50 mV | 16.4 mV | ff_hot_rc_high, low-power | 33.6 mV |
| The same at tt and 60 C | at most 50 mV | 18.9 mV | low-power | 31.1 mV |
| The same at tt and 27 or 37 C (open, signoff/pending) | at most 50 mV | 638 mV | 27 C, wide-band | not met |
| Recovery hold after out last left the window | 1 to 5 ms | 3.23 to 4.18 ms | ss_cold_rc_low, ff_hot_rc_high | 0.82 ms |
| Recovery window edges from vcm, 1.62 V supply | 0.6 to 0.75 V | 0.657 V | ss_cold | 0.057 V |
| Recovery block idle current | at most 1 uA | 0.52 uA | ff_hot | 0.48 uA |
| Baseline 150 ms after a 700 mV, 2 ms pacemaker pulse, input-referred | at most 100 uV | 6.26 uV | tt | 93.7 uV |
| The same after 100 mV, 2 ms | at most 100 uV | 0.94 uV | ss_cold_rc_low | 99.1 uV |
| The same after 2 mV, 0.1 ms | at most 20 uV | 3.62 uV | ff_hot | 16.4 uV |
| The same after a clipping 20 mV, 2 ms pulse, both modes | at most 100 uV | 1.12 uV | ss_cold_rc_low | 98.9 uV |
| Output shift 250 ms after a lasting 300 mV electrode step, both modes | at most 50 mV | 0.39 mV | ff_hot, low-power | 49.6 mV |
| Times recovery fires during the 5 mV sine and the 5 mV pulse, and after a release at the sine's crest | 0 | 0 | | |
| Times recovery fires from 100 ms after a 300 mV step's trip, and after an rst_n release at a crest, under a 5 mV 50 Hz sine, both modes | 0 | 0 | | |
| Output mean at the end of the restore phase, under that sine, nominal devices (fails on some mismatch samples at ss_cold_rc_low) | at most 50 mV | 24.2 mV | ss_cold_rc_low, low-power | 25.8 mV |
| Element bias reference node from vcm 1 ms after the power-up release | at most 5 mV | 3.88 mV | ff_hot, low-power | 1.12 mV |
| The same after the rst_n pulse that follows a 1.62 to 1.98 V supply step (tt, ff_hot) | at most 5 mV | 4.01 mV | tt | 0.99 mV |
| Gain change 250 ms after a lasting +/-300 mV common-mode step, wide-band | at most 0.1 dB | 0.027 dB | ff_hot_rc_high | 0.073 dB |
| The same, low-power | at most 0.1 dB | 0.037 dB | ff_hot_rc_high | 0.063 dB |
| Times recovery fires after that step | at most 1 | 1 | every corner | 0 |

At tt and 27 or 37 C ngspice finds no operating point in 10 of the 120 mismatch runs of the
operating-point bench, and the figure of its transient fallback stands for them; the 110 runs
that converge are within 14.2 mV. These two rows are the open items of signoff/pending
(doc/failures.rst, "Operating point not solved at tt and 27 or 37 C").

`signoff run signoff/opamp.toml` ends SIGNOFF PASS: Magic DRC, the kit's KLayout deck, netgen
LVS and the extraction pass on the drawn core (39,707 um2, doc/opamp_layout.png), and opamp_pm
holds at every corner in both modes. `signoff run signoff/biopreamp.toml` ends SIGNOFF OPEN:
every locked row and every row of the project's own is met except the two pending rows above,
and the five planted faults of that configuration are caught. CI needs 27.2 minutes (clean-clone
run at e59f408), against the 30 asked for in issue 16 (doc/failures.rst, "CI time and make
typical in CI").

The model rows compare the Verilog-A model (model/biopreamp.va) with the transistor channel at
each corner, from parameters that the model bench derives there. The mode register's figures come
from benches/logic/ (Icarus, RTL and the synthesised netlist) and from the kit's OpenROAD flow in
flow/. doc/datasheet.rst holds the full characteristics table of the same run, and
doc/model_records.rst the model's long records.

## Commands

Run every bench of every configuration at the typical corner, in both modes where a bench has
them, and print its figures (CI does not run it, since the sign-off runs the same benches at tt
and the two together would take CI past 30 minutes; tests/test_typical.py checks that it names
every bench):

    make typical

Build everything, run the tests and sign off every configuration (this is what `.ci/run` calls):

    make check

Draw the op-amp core into build/layout/ (Magic batch, from the kit's device generators), and plot
it into doc/opamp_layout.png:

    make layout layout-png

Run the production test on the transistor channel from the nominal tester vectors
(doc/production_test.rst):

    make production-test

Route the mode register with the kit's OpenROAD flow into build/flow/ (`make spice` does this
too, since the channel simulates the routed netlist):

    make flow

Run the mismatch records that are too long for CI (gain, injection and settle-loop margin with
30 samples at ss_cold and ff_hot, output offset with 30 samples at the passive crossings), the
operating point a day (1e5 s) after the settle pulse at tt, 27 and 37 C, on 7 mismatch samples,
up to an hour a run, the op-amp's saturation margins on its schematic, and the model's 10 s ECG-like record and full-band
noise spectrum (`make records-model`, which writes doc/model_records.rst):

    make records

`signoff` is a tool the project needs; it is on the design machines and in CI, and `signoff help`
describes it. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which
`make check` prints.

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | electrode pair, biased at mid-supply outside the channel |
| out | out | drives 22 kOhm to mid-supply with 13.5 pF |
| atb | inout | analog test bus |
| iref | in | 1 uA reference current, sourced into the pin |
| mode | in | 1 selects wide-band, 0 selects low-power |
| test_clk, test_data | in | serial test port, data sampled on the rising edge, 10 MHz at most |
| rst_n | in | asynchronous reset; low selects normal mode and closes the settle switches |
| vdd, vss | supply | 1.62 to 1.98 V |

rst_n must stay low for at least 200 us after the supply, iref, the mode pin and the electrode
potentials are stable, and the SoC pulses it after power-up and after each change of the mode
pin. doc/channel.rst explains why, with the test port's frame.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one SPICE subcircuit a block, and the generated top with its generator |
| rtl/ | the mode register, its synthesis to kit cells and the netlist converter |
| flow/ | the OpenROAD flow set-up of the mode register and its bench |
| model/ | the Verilog-A model of the channel |
| tools/ | the production test, its vector generator and the datasheet's table and plot scripts |
| benches/ | ngspice decks and the measurement code they call |
| layout/ | the Magic script of the op-amp core and its plot script |
| signoff/ | the sign-off configurations, the copied lock, the pending list, and the record configuration in signoff/records/ that `make records` runs outside CI |
| tests/ | pytest tests, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design notes, the review table and the failures met |

The tools come with the machine: ngspice 45, Yosys with read_slang, Icarus Verilog, Magic,
Netgen, KLayout, OpenVAF, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (or
/opt/orfs/flow) and the SKY130 kit under `$PDK_ROOT`. `.ci/run` installs pytest and numpy from
PyPI. The datasheet's plot script also needs matplotlib, which CI does not run.
