Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from the schematic at the corner
named, unless a note says the extraction. A failing figure comes from a run on the working tree
of that moment, before the fix was committed: ``signoff sim``, or an op-amp test deck that is not
kept in the project. Fixed figures of the first channel come from ``make check`` in a clean clone
at commit bb2ffeb, and those of the notes from DR-9 on from ``signoff sim`` on the working tree
before commit cedff49, the commit that brought the extracted op-amp into the channel.

Settle loop unstable (pm_settle)
--------------------------------

With the settle switches closed the feedback factor is 1, and the series resistance of the
switches with the 30 pF at n adds a pole near 300 kHz. The loop crossed close to it: 25 degrees
at tt in wide-band mode, 19 degrees at ss_cold. Three attempts were recorded.

1. The switch's mid node was tied to vcm through an always-on device, so that the closed switch
   divided the feedback by five. The loop was stable, but the divider loaded vcm from out. The
   operating point found a second solution with out at the rail, vcm dragged up to 1.78 V and the
   input pair out of its range. We dropped the divider, since it is a latch-up path.
2. Miller capacitance and the a-side switch width alone: 17.5 to 20 pF and 1 to 2 um gave 41 to
   54 degrees at ss_cold in wide-band mode, short of 55.
3. Settle now forces the low-power currents in the bias block, the Miller capacitance is 20 pF and
   the a-side switch is 2 um wide. This gave 55.6 degrees at ss_cold, 63.6 at tt and 66.9 at
   ff_hot, in both positions of the mode pin.

The margin at ss_cold was thin, so we then split the a-side switch into four 1 um fingers whose
a-side diffusions are two shared strips, and widened the b-side switch to 16 um. The switch
resistance halves while the junction on p and n gets smaller. With the later bias changes and a
22 pF Miller capacitance, the settle loop has 63.7 degrees at ss_cold, 67.8 at tt, 68.7 at ff_hot
and 58.8 at the crossing ss_cold_rc_low.

Input-referred noise over the limit at ff_hot
---------------------------------------------

The first cut read 5.39 uVrms in wide-band mode at ff_hot. The junctions on p and n (2.2 pS each
at 85 C) gave 2.6 uVrms between them, the input pair 3.2 and the sinks 2.1. We doubled the pair's
gate area to 320 um2 a side, gave the sinks four times the area (24/16 um) and made the a-side
settle switch small, later as fingers with shared strips. The figure is now 3.95 uVrms, with the
input pair (2.5 uVrms), the two junction stand-ins (1.6 uVrms each) and the NMOS cascodes (1.1
uVrms each) the largest contributors. The cascodes grew after the sinks' degeneration was halved
for headroom.

CMRR of 48 dB at ss_cold
------------------------

At ss_cold and 1.62 V the lvt pair needed 0.70 V of source-gate voltage, which left the tail
device 0.11 V and pushed it into triode. Its output conductance turned the mismatch of the
folded branch into differential signal: 48.5 dB worst of 300 samples. With an ideal tail the
same samples gave 95.9 dB, which located the cause. The pair is now four 80/1 um units a side
(the same gate area), deep in weak inversion, and the tail keeps its headroom. Worst of 30
samples at ss_cold is now 76.2 dB.

Low-power gain 39.49 dB at ff_hot
---------------------------------

In low-power mode at ff_hot both cascodes of the folded branch sat at the edge of triode. The
fold nodes were set for wide-band currents, and the output PMOS gate left little room under the
PMOS mirror. We lowered the fold nodes (200 kOhm in the NMOS cascode bias) and halved the output
PMOS width so that its gate sits lower. The gain is now 39.91 dB.

Lower corner of 0.98 Hz at ff_hot on a 1.62 V supply
-----------------------------------------------------

A crossing run outside CI, ff_hot with the supply at 1.62 V instead of 1.98 V, put the lower corner
at 0.98 Hz in wide-band mode. The pseudo-resistor gate bias vpr is a fixed fraction of vdd, so at
the low supply it sits only 0.37 V above vcm instead of 0.45 V, and the elements conduct about
seven times more. The elements are now 4 um long instead of 2 um. The corner is 0.30 Hz at that
crossing and 0.014 Hz at ff_hot, and the crossing is kept as two rows of the project's own
(f_low_wb_low_supply, f_low_lp_low_supply).

Low-power gain of 39.04 dB with high resistors at ff
----------------------------------------------------

A crossing run outside CI, ff_hot with the resistors and capacitors at their high corner, put
the low-power gain at 39.04 dB. The cascode biases are a resistor drop plus a replica
gate-source voltage, taken at the wide-band current density. In low-power mode the cascodes run
at a third of that density, so the fold nodes rose, and high resistors raised them further. Both
cascodes went into triode and the op-amp's gain fell to 60 dB. The replicas now run at the
geometric mean of the two modes' densities, the drops are 0.22 V and 0.135 V, and the sinks are
48/16 um with 50 kOhm of degeneration so that they need less headroom. The op-amp test deck
reads 78 to 87 dB at every corner and crossing, and the gain at that crossing is 39.89 dB. Both
passive crossings are now corners of signoff/biopreamp.toml (ff_hot_rc_high, ss_cold_rc_low).

Inputs-shorted residual of -20.6 dB at ss_cold
----------------------------------------------

The first transmission gate (nfet 4/0.15, pfet 16/0.35 um) measured 2.0 kOhm at mid-supply at
ss_cold and 1.62 V, where the NMOS has 0.81 V of gate drive less its body effect. Against the
two 10 kOhm electrodes that left -20.6 dB of the differential gain. The gate is now 24/0.15 and
48/0.35 um, 380 Ohm at the same corner in the test deck, and the residual is -34.5 dB.

Class-AB bias collapsed at ss_cold
----------------------------------

The stacked-diode cascode of the reference mirror needed about 0.7 V at each distributor output.
The PMOS class-AB replica stack has two source-gate voltages in series, and at ss_cold it left
the output 47 mV, so the output stage ran at 2.8 uA instead of 12 uA. The reference is now a
wide-swing cascode with 200 kOhm between the gates, and the units need about 0.3 V.

First-stage gain of 74 dB
-------------------------

The sinks and the PMOS mirror were in triode, because the cascode gates came from diodes whose
overdrive did not track the devices below them. The cascode biases are now set by a resistor
drop plus a replica gate-source voltage (0.15 V across the mirror, 0.3 V at the fold nodes).
The same test deck then read 76 to 91 dB of DC open-loop gain across corners and modes.

Feedback pseudo-resistor rectifying large signals (DR-9)
--------------------------------------------------------

With a 5 mV-peak differential sine at 40 Hz the output mean walked by 142 mV at tt and 292 mV
at ff_hot_rc_high in wide-band mode, and a 5 mV, 2 ms pulse left a baseline step of 1.0 mV
input-referred at tt and 2.5 mV at ff_hot_rc_high 50 ms later (linearity and pulse benches on
the first channel). Driven alone with one end at vcm and the other 0.5 V peak about it, the
element passed 307 pA on average into n at ff_hot on positive half-waves and nothing on negative
ones. The out-side device's source rose above its fixed gate and above its vcm well, so it
conducted on one half-wave only, and its inner node forward-biased into the well.

1. A third lvt element on the out side, in a well of its own tied to out, with its gate on vdd.
   The first cut gave its inner diffusion more area than the one in the vcm well, and the inner
   node rose 55 mV above vcm at ff_hot. Equal minimum areas brought that to 25 mV.
2. A hold capacitor on that inner node made it a negative peak detector 0.3 V below vcm, so it
   was dropped. The well on vdd instead of out was rejected on analysis, since it cuts the DC path
   from out to n.
3. With the element fixed, ff_hot still read 3.6% THD in wide-band mode. The open settle
   switch's out-side device (pfet 16/0.35 um in the vcm well) forward-biased at each crest and
   rippled vcm by 19 mV. Its out side is now a transmission gate with its bodies on the rails.
   THD is 0.065% at ff_hot and 0.081% at ff_hot_rc_high, the mean moves 0.36 mV at most, and the
   pulse baseline returns within 0.6 uV input-referred.

Low-power mode still read 0.24% THD at tt and 0.33% at ff_hot_rc_high, which the op-amp's
output stage caused (see below).

Output offset over mismatch after settle (DR-10)
------------------------------------------------

Settle forces the low-power currents, so the op-amp's offset changed when settle released, after
n had started to float, and out took about 101 times the shift. With 30 samples the wide-band
offset reached 72.3 mV at ff_hot. The switches now close at once but open 17 to 55 us after the
settle signal falls, so the op-amp reaches its wide-band bias with the loop still closed. A stack
of four 0.42/20 um lvt devices with their gates on vcm discharges a 40 x 40 um MIM capacitor, and
two inverters square the slow edge. Two attempts are recorded.

1. Opening on the slow edge itself, without squaring, left 15 to 20 mV of low-power offset from
   charge injection.
2. Four squaring inverters cut that to 1 mV, but the operating point then failed in the loop
   bench at ss_cold and in one cmrr sample. We went back to two inverters, so about 15 to 20 mV
   of systematic low-power offset remains, inside the 50 mV of out_offset.

Distributor ratio off by 10% (DR-15)
------------------------------------

The folded-branch current is the sinks' current less half the tail's. Drain-voltage errors of
about 2.5% between modes in xmq4 and the sinks became 15% in that difference, and the class-AB
loop carried it into the output quiescent current. xmq4 and xmq6 now work into cascodes that are
copies of an input-pair device with their gates on vcm, and the sink reference is a wide-swing
stack that sits at the fold-node voltage. Drain-induced barrier lowering in the 0.5 um class-AB
devices still moved the quiescent current by 10%, so they are now 24/3 um. The bias bench reads
at most 3.0% between the two ratios. Longer output devices (attempt 1) made the ratio worse, and
widening the replicas with the outputs (attempt 2) gave 5 to 6.5%.

Saturation margins (DR-16)
--------------------------

The NMOS cascode bias was a fixed resistor drop, so the fold node moved about 100 mV between
modes while the sinks' source drop scaled with the current. The diode is now fed by a scaled half
unit and the resistor carries the fixed branch plus that unit, so the fold node tracks the sinks.
A standard-Vt PMOS mirror gave every device 53 mV or more, but the operating point failed at
ss_cold and ss_cold_rc_low, so the mirror stays lvt. xmp1, the cascode on the mirror's diode side,
sits at the edge at ff_hot_rc_high in low-power mode. Its output resistance appears at no signal
node. xmp2 keeps 43.6 mV there.

Common-mode range (DR-13)
-------------------------

The tail's output resistance collapsed at low drain voltage once a 50 Hz common mode lifted p and
n. The tail devices are now 32/8 um, twice as wide and long, and the cm_range bench reads at least
79 dB with 100 mV peak at 50 Hz on both electrodes at every corner.

Low-power distortion at 0.5 V out
---------------------------------

With the pseudo-resistor fixed, low-power mode read 0.24 to 0.33% THD, the same as with an ideal
10 TOhm element. Output devices eight times the replicas gave 0.27 to 0.37%. At sixteen times the
replicas (64/2 and 32/1 um, about 24 uA quiescent in wide-band mode) the figure fell to 0.19%
at ff_hot_rc_high.

Op-amp layout
-------------

- Magic refuses a cell on an identical copy of itself, so every device is drawn at its own spot
  and then moved.
- Tcl integer division made the Miller units 24 um instead of 26.67 um, and LVS reported the area
  short. The kit limits a MIM to 30 um a side, so each Miller capacitor is a 3 x 3 array.
- The generator's wells stop 0.07 um short of their neighbours, which gave 20 to 40 n-well
  spacing errors. The script fills the gaps.
- About 60 metal2-over-via1 errors came from wires that ended at the via centre. They now run
  past the via.
- On earlier sizes the extracted loop read -47 to -61 degrees of phase margin where the
  schematic read +54 to +61. The crossing phase itself matched, but the Tian data of the
  extracted loop turned by a whole turn between 1 and 100 Hz, and measure.py unwrapped the phase
  from the start of the sweep. It now unwraps outward from the peak of the loop gain.
- The schematic's estimated wire loads failed LVS as ideal elements. They were removed, since
  the extraction now carries the real capacitance.

Test bus leaking into vcm at 85 C
---------------------------------

With atb held at vdd through 1 kOhm in normal mode, the isolation bench read vcm 937 mV above
vdd/2 and out 982 mV above it, at the rail, at ff_hot in wide-band mode. The off lvt pass
devices of the monitor and inject gates (pfet 48/0.35 um at zero gate drive) leaked about a
microamp each into vcm, which sits behind the 550 kOhm of its divider. The benches had hidden
it, because they tied atb to vdd/2 through 1 MOhm or left it open. The two atb-facing gates are
now tgate_bus, with lvt devices 0.42/4 um and 0.84/4 um, since they drive only the test unit or
a tester input. vcm now moves 0.45 mV at worst (ff_hot_rc_high) and out no more than with atb
open. One attempt.

CMRR bench 6 dB optimistic
--------------------------

The cmrr deck drove 0.5 V at 0 and 180 degrees for the differential run (1 V differential) and
0.5 V on both electrodes for the common-mode run, and measure.py divided the two outputs
without the inputs. Each run now writes its input beside its output and each gain is divided
by its own drive. A measure test feeds 1 V against 0.5 V and fails on the raw ratio.

Model transient stopped on the vcm branch
-----------------------------------------

The first Verilog-A model held the op-amp's one-pole state on a node referred to vcm, with a
1 S conductance and a pole capacitor of tens of millifarads. The 10 s ECG-like record then
stopped with "timestep too small" on the vcm branch at 4.6 ms, and at 43 to 67 ms with gear or
a tighter reltol. The capacitor's current flowed through the voltage source that sets vcm. The
state node is now referred to ground and vcm is added at the output, and the record runs through.
One attempt.

Open-loop sweep of the low-power op-amp
---------------------------------------

The model bench first took the op-amp's output swing from a DC sweep of its input across the
offset, open loop. At tt the wide-band sweep finished and the low-power sweep was still stepping
after nine minutes. Two operating points, 50 mV each side of vcm, give the same swing in a few
seconds. One attempt.

Noise fit with a negative white term
------------------------------------

With the planted cascode-bias fault the op-amp's input noise is flicker from 0.5 Hz up to a tenth
of its gain-bandwidth, and the least-squares fit of white plus flicker gave a white term of
-6.9e-15 V2/Hz, which the model bench rejected. The fit now keeps both terms at or above zero
and refits the other term alone where one goes negative. One attempt.

Model bench stopped at ff_hot on the element's capacitance
-----------------------------------------------------------

The first whole run with the model bench gave no model_wb or model_lp value at ff_hot and
ff_hot_rc_high. The bench had rejected a negative capacitance term of the feedback element,
-0.0099 fF against Cf's 263 fF. The element's transfer admittance lags a little, because its
inner nodes load to the wells, so a small negative term is real. The bench now rejects only a
sum of Cf and that term at or below zero. One attempt.

Channel operating point at 85 C (DR-20)
---------------------------------------

With settle open and no stand-ins the channel's own operating point put out hundreds of millivolts
from vdd/2 at 85 C: the out-side isolator of the old element passed about a femtoampere against
picosiemens of junction on n. Figures below are from ``signoff sim`` of the dc_hold bench on the
working tree before the commit that closes issue 10, and from ngspice runs of its run folders
with signoff's start-up file.

1. Analysis of a fixed-gate element, not built: at ff_hot with caps low the lower-corner rows cap
   the element at about 0.84 pS, while the junctions on n are 2.2 to 2.6 pS, and a fixed gate
   bias gives the element the channel's temperature law, not the junctions'.
2. The element's gate comes from prbias, a replica of twenty elements held by an amplifier at
   the current of a reference junction, and the isolator's own junction is the element's other
   half, so the element tracks the junctions it must overcome. The op converged at ff_hot with out
   4.1 mV (wide-band) and 5.6 mV (low-power) from vdd/2.
3. Over 30 mismatch samples at ff_hot in wide-band mode out then ranged from 0.13 to 984 mV. In
   the worst sample the amplifier's offset held ref 12.9 mV above vcm, where the replica's own
   source junction, four times the reference junction's edge and facing its well on vcm, took
   more than the reference gave, and the gate railed at 1.92 V. A replica well on ref moved the
   replica's drain junction onto ref instead and railed it the other way.
4. The replica is now five elements (2.1/4 um), so its source junction is as large as the
   reference's, and the amplifier's pair is 4/4 um with a 2/8 um mirror. Over 30 samples at
   ff_hot out is within 12.6 mV in both modes, every point converged; nominal figures are
   0.25 Hz for the lower corner on 1.62 V, 4.06 uVrms of noise and a 3.3 mV mean shift of the
   5 mV sine at ff_hot.

Operating point not solved at tt and 27 or 37 C
-----------------------------------------------

At 27 and 37 C p, n and the elements' inner nodes are tied through a few femtosiemens, as much as
gmin, and ngspice's Newton, gmin and source stepping can all fail; the transient fallback then
leaves out 50 to 400 mV from vdd/2 and op_converged at 0. The element is limited there by the
isolator's junction: with 50 mV across it, it passes 0.09 fA at 27 C, 0.21 fA at 37 C, 1.9 fA at
60 C and 20 fA at ff_hot (a scratch deck of bias, prbias and one element, twenty-element replica).

1. Solver settings and hints on the twenty-element design: nodesets on out, p, n and recover's
   nodes; reltol 1e-4 with gear and 3e-3; gminsteps and srcsteps of 200; itl1 of 2000; KLU;
   smaller pivtol and pivrel. None converged at 27 C.
2. A DC sweep of the settle source from closed to open, as a homotopy through the switches'
   conductance: every point fell back to the transient op, and the run took five minutes.
3. A current floor of about 2 pA into prbias's reference node, so that ref and the element's gate
   are picosiemens nodes at room temperature: tt at 60 C then converged (out 0.85 mV), 27 and
   37 C did not, because the isolator junction, not the gate, limits the element there. The
   floor also made the element rectify: the 5 mV sine's mean shift rose to 13.6 mV at tt and
   39 mV at ff_hot against 10 mV, so it was taken out again.
4. A long transient to steady state (power-up, settle pulse, then 1e5 s) stopped with "timestep
   too small" in the register during the supply ramp.
5. With the five-element replica and itl1 raised to 1000 in the dc_hold deck, every nominal case
   converged (tt at 27, 37 and 60 C and ff_hot_rc_high, out within 2.8 mV), and over 30 samples
   all of 60 C and 105 of the 120 runs at 27 and 37 C, within 12.6 mV. 3, 4, 6 and 2 samples
   (wide-band 27 and 37 C, low-power 27 and 37 C) still fell back.
6. KLU beside itl1 solved two of four failing samples and lost others: over the same 120 runs it
   did no better, so it was not kept.
7. A DC sweep of temperature from 60 C down to 27 C, as a homotopy from a point that converges:
   ngspice solves each temperature afresh, and every point fell back.
8. Nodesets at vdd/2 on every femtoampere node (p, n, both elements' inner nodes, prbias's
   reference node) and on out, on the 120 runs of dc_hold_room from a CI run of an earlier
   session whose commit did not reach main (its work is in 89a74b5; the CI run at 9fce4a2 finds the
   same 12 failing runs by mode and temperature and the same worst figure): 9 of its 12 failing runs
   then converged, within 6.6 mV, but 9 of its 108 converging runs fell back, so the count stayed
   at 12. Not kept.

Rows dc_hold_room and dc_hold_room_converged stay in signoff/pending. The 120 s records of
DR-23 show the same channel in time at 37 C. The rebuilt recovery timer (commit 89a74b5) changed
which runs fail but not how many: in the CI run at 9fce4a2 12 of the 120 runs fell back (up to
127 mV) and the 108 others were within 12.1 mV. The nominal low-power case at 27 C, which
converged before, now falls back too, and make typical prints it with op_converged 0. With the
timer's reference chain fed from pb instead, the same case converged, so the cause is again the
solver's path and not the circuit.

9. The transient of issue 16, part 6: ngspice's transient operating point of 1e5 s from the
   all-zero start took 18 to 24 minutes a run. benches/hold_days.sp instead solves the settled
   state (settle asserted), releases settle at 200 us and runs 1e5 s, about ten times the
   longest time constant on p and n at 27 C, and reads out's end state and its movement over
   the last tenth. Runs of ``signoff sim signoff/records/records.toml hold_days`` on the working
   tree at 5447c59, whose channel is that of e59f408, nominal matching: out ended 61.9 mV from vdd/2 at 27 C in low-power mode
   (over the 50 mV limit) and 26.4 mV in wide-band mode, 4.5 and 8.4 mV at 37 C; its movement
   over the last tenth was at most 1.85 mV peak to peak (27 C, wide-band), and its mean moved by
   at most 0.20 mV from the tenth before, so the end states no longer move. Samples 1, 2, 5 and
   6 at 27 C in wide-band mode ended within 14.4 mV, moving at most 0.32 mV, and sample 3, whose
   operating point falls back in dc_hold_room (71.8 mV), ended 1.0 mV from vdd/2, moving 1.0 mV.
   Samples 4 and 7 (7 also falls back there, at 105 mV) were still running after 72 and 43
   minutes when this session ended, and have no figure. A run took 12 to 60 minutes of one core. The end
   state depends on the integration: with a largest step of 10 s, before commit 2fff96a gave it
   1 s, the same low-power run at 27 C ended 4.9 mV from vdd/2 but still moved 4.6 mV over its
   last tenth, and the wide-band run at 27 C stopped at the release. So the transient does not
   settle the question either, and the rows stay pending with this record beside them.

Issue 16 put the restore block and the common-mode watch into the channel. In the clean-clone
run at 18955c2 26 of the 180 runs at tt fell back at 1000 Newton iterations, 25 of the 120 at 27
and 37 C (up to 638 mV) and one of the 60 at 60 C, which failed dc_hold_tt_converged, a row that
is not pending. Attempts, each on those 180 runs' decks from that CI run:

10. 5000 iterations: 6 of the 180 fell back, none at 60 C, and the runs that had converged gave
    the same figures to the last digit; but the 300 operating points took about 4,000
    core-seconds in the next CI run against 2,300, which took CI past 30 minutes.
11. Nodesets on the common-mode watch's qualify nodes at their idle 0 V: 12 of the 26 then
    converged, with 5000 iterations 22; at 1000 iterations over all 180, 35 fell back. Not kept.
12. 2000 iterations: 10 of the 180 fall back, all at 27 or 37 C, none at 60 C, at 8.5 s a run
    against 6.6 s at 1000, and the runs that converged at 1000 give the same figures. Kept
    (commit e59f408).

Recover broke the channel's operating point
-------------------------------------------

The first recover block held its stretcher node at vdd on a 2.5 nA source. Gmin stepping pulled
that node low, recover fired and closed the settle switches part of the way, and the channel's
operating point failed even at ff_hot (out 118 mV from vdd/2 from the transient fallback). Cut
from the OR gate, the same netlist converged at 4.2 mV. The stretcher now rests at vss and every
node that rests high is an inverter output, after which dc_hold converged at ff_hot. The
operating points of the ac, noise and loop benches still failed at tt in wide-band mode, because
the solver's stepping drives out through the window edges; those benches and dc_hold now hold
recover's stretcher at vss (benches/recover_idle.inc), as it rests with out inside the window.
Two attempts.

Recover fired for ever at ff_hot
--------------------------------

The stretcher's pull-ups were 1/0.15 um PMOS. Off at ff_hot they leaked more than the 2.5 nA sink,
so the stretcher sat at 1.75 V and the settle switches stayed closed: the function bench read
-55 dB. They are now 1 um long, and the keeper 8 um. The recover bench then read hold times of
2.05 to 2.50 ms at ff_hot and 3.63 to 4.34 ms at ss_cold, and idle currents of 0.27 to 0.39 uA.
One attempt.

Baseline after a 700 mV pacemaker pulse
---------------------------------------

The overload bench read 304 uV input-referred at tt and 197 uV at ff_hot 50 ms after a 700 mV,
2 ms differential pulse, against the row's 100 uV (20.7 uV at ss_cold on the twenty-element
design). A pulse trips recover only at its leading edge, while out is at a rail; the switches
then hold out near vdd/2 through the trailing edge, and the 2.0 ms hold at ff_hot and 2.7 ms at
tt ends 0.06 and 0.16 ms after it. The input capacitors' 21 pC then still sits on the
electrodes' 47 nF (0.45 mV, decaying with their 0.47 ms), and the channel amplifies what is left
when the switches open. At ss_cold the hold is 3.6 ms and ends 1.6 ms after the edge.

1. A sink of sixteen long devices in place of eight halved the current: the recover bench read
   holds of 4.1 to 5.0 ms at ff_hot and 5.45 ms at tt on 1.62 V, but at tt on 1.98 V and at
   ss_cold the hold outlasted the 8 ms between the bench's two trips. The change was set back.
2. Analysis: the hold must end at least 1 ms after a 2 ms pulse, so 3 ms or more at every corner,
   while the project's own row recover_hold_max keeps it at 5 ms or less. The hold now spreads
   2.1 times from ff_hot on 1.62 V to ss_cold on 1.98 V (1.8 from the process, through the sink's
   long narrow devices against the reference mirror, and 1.2 from the supply), so both rows need
   a timer whose hold spreads less than 1.67 times. That timer is not built; the row stays open.
3. A trip in the channel lasts about 1 us, until settle pulls out back inside the window, and in
   that time the 1 um wide pull-ups filled the hold node only to 1.43 V of 1.8 V. The hold in the
   channel was therefore 2.15 ms at tt, where the recover bench, whose slow ramp keeps the
   comparator tripped, read 3.0 ms. The timer was rebuilt: pull-ups 4 um wide (hold now fills to
   1.79 V), a sink copied from a diode of its own unit, fed by sixteen series units of the
   reference mirror's 4/4 um device (the 0.5/8 um unit had moved the sink current 1.35 times from
   ff to ss), and a PMOS in accumulation as the hold capacitor in place of the MIM, whose cap
   corners had moved the hold 1.28 times. The recover bench reads holds of 3.23 to 4.18 ms over
   the five corners on 1.62 and 1.98 V, and the overload bench reads 13.0 uV at tt, 31.7 at
   ss_cold, 28.8 at ss_cold_rc_low, 6.3 at ff_hot and 6.4 at ff_hot_rc_high after the 700 mV pulse
   (signoff sim of the recover, overload and step benches at the five corners on the working tree
   of the rebuild, in an earlier session whose commits did not reach main; its work is in
   89a74b5). The CI run at 9fce4a2 reads 14.1 uV at tt, 33.8 at ss_cold, 28.5 at ss_cold_rc_low,
   6.0 at ff_hot and 9.4 at ff_hot_rc_high. The row is met. The recover bench now also trips
   the block with a 1 us spike and counts its hold in both hold rows: on the first timer that
   hold read 2.2 ms at tt on 1.62 V, against 2.7 ms after the bench's ramps, and on the rebuilt
   one 3.34 ms against 3.34.

Model bench after the recovery block
------------------------------------

The first clean-clone run with recover stopped the model bench twice, at every corner: it took
recover's 54 um stretcher capacitor for a unit of the array ("capacitor units differ in size"),
and its block deck met an unknown prbias, since signoff serves only the listed pseudores from the
element's file. The bench now counts only capacitors on the array's nodes, with a test that
leaves out a stretcher, and adds the element file's other subcircuits to its block deck as it
does to its channel deck. One attempt.

Recovery locked by the release's sample (DR-26)
-----------------------------------------------

Every release of the settle switches stored the electrodes' instantaneous input on Cin, and out
kept a hundred times that value: under a 5 mV-peak 50 Hz sine recover tripped again on the next
crest, every 10 ms, for as long as the sine lasted. The restore block (spice/restore.spice)
follows every release of settle_all with an NMOS and a PMOS element across Cf and a copy from p
to vcm, whose gates ramp from replicas to the rails so the elements fade over about 100 ms at tt.
What failed on the way, as the block's comments record from ``signoff sim`` runs before commit
b64d52d:

1. Equal gate capacitors for the two elements left out's mean 14 to 19 mV low at tt, and the PMOS
   gate ramped 1.33 times faster, the ratio of the two slope factors, left it 72 to 83 mV high. A
   gp capacitor 6% smaller than gn's leaves it within 5 mV at tt.
2. An lvt mirror for the gp ramp current: its off current at 85 C is as large as its 8 pA, which
   doubled the ramp at ff_hot. It is a standard-Vt mirror now.
3. Elements whose diffusions sat on p and n: at 85 C an n+ junction there leaks 0.2 pA, which
   moved out by hundreds of millivolts. The elements now reach p and n through lvt isolators in a
   well on vcm, which the phase turns off with them.

The chatter bench (a 5 mV-peak 50 Hz sine throughout, a lasting 300 mV step at a crest, and an
rst_n pulse released at a crest) then counted no fire after the step's trip or after the rst_n
release at the five corners in both modes, and out's mean at the end of each restore phase was
within 24.2 mV of vdd/2 (``signoff sim`` on the working tree before commit e2e8444).

Element bias with no start-up (DR-27)
-------------------------------------

prbias's reference node charged only on junction leakage, so after power-up it stayed far below
vcm and the element's gate at vdd through every transient row at tt and ss_cold. While the
register's settle is asserted, a T-switch now makes prbias's amplifier a follower that holds
the node on vcm (commit 316f3b2). Two attempts came first, in runs before that commit:

1. A switch from the reference node to vcm: the node started on vcm, but the amplifier, with its
   input tied, railed the gate, which was left 491 mV above vcm 1 ms after the release against
   253 mV at its operating point.
2. A longer prbias input pair (1/16 um) for more gain gave no better start and overshot at
   ff_hot.

The start-up bench reads the node within 2.3 to 3.9 mV of vcm 1 ms after the power-up release
and within 3.9 to 4.4 mV after the rst_n pulse that follows a step from 1.62 to 1.98 V, at the
five corners (``signoff sim`` before commit e2e8444); the row's limit is 5 mV. The review's own
measure, the gate within 20 mV of its operating value 1 ms after the release, is met at ff_hot
(within 3 mV) but not at tt, where the gate is about 35 mV short of its value 2.8 ms later, or at
ss_cold, where its operating value is set by the simulator's gmin.

Hold that depended on the trip (DR-29)
--------------------------------------

A marginal low-edge crossing held settle for 1.05 ms against 3.2 ms for a hard trip, because the
pull-ups filled the hold capacitor only while the comparator was tripped. Attempts, in runs
before commit 7bbf285:

1. A cross-coupled latch that held the pull-up on: at ss_cold, on 10 us steps, either state
   solved a step that long, so the latch flipped by itself, the channel fired after every
   release, and the function bench ran past its ten minutes.
2. The latch set by the mode edge and by its own state at power-up: the hold that followed
   outlasted the rst_n pulse, so every bench released near 2.8 ms instead of 220 us. The
   register's settle now blocks every trip (commit f164944).
3. The recover bench on the trapezoidal rule: ringing on holdb, on 30 us steps late in a hold,
   ended the hold after the mode edge 0.28 ms early at tt. The bench runs on gear.

A starved inverter now stretches each trip by about 4 us, which fills the hold capacitor to vdd
however short the trip, with no state to flip. The recover bench trips each edge with a 1 us
spike as well as its ramps; the holds over the five corners and both supplies run from 3.2 to
4.2 ms.

Settle forcing in the shared bias (DR-28)
-----------------------------------------

The low-power forcing during settle sat in the bias block that a second channel would share.
Dropping the forcing was tried first: with the wide-band currents the settle loop had 45.5
degrees at ss_cold_rc_low, below the 55 of pm_settle. The mode gate and every mode-dependent line
moved into a distributor of the channel's own (commit 37aaa1c), so the forcing reaches this
channel's op-amp alone, with 61.3 degrees at ss_cold_rc_low.

Common mode held by the electrodes (DR-32)
------------------------------------------

A lasting +300 mV common-mode step at ss_cold left p 292 mV above vcm and the gain 0.36 dB low,
with recover idle, since out stays near vdd/2. The common-mode watch (spice/cmwatch.spice)
trips recover when p and n stay outside 2/22 of vdd about vcm for 8 to 30 ms. The same step with
the watch's trip unwired, on a working tree before commit 77fe9ef, read 0.359 dB at ss_cold; with
it the cm_step bench read at most 0.037 dB (ff_hot_rc_high, low-power) over the five corners,
both modes and both signs, each after one trip.

Figures moved by the element's start-up, the restore phase and the common-mode watch
-------------------------------------------------------------------------------------

Worst figures of the clean-clone CI run at e59f408 against those of the run at 9fce4a2, before
issue 16 (doc/datasheet_table.rst holds every row of the new run). Since the start-up, every
transient row runs with the feedback element on; since the restore phase, the transient benches
start their events 150 ms after the power-up release, and the overload rows read the baseline
150 ms after recover's release instead of 50 ms.

- Output offset after the settle pulse, 30 samples: 34.8 to 3.6 mV; at the crossings 12.7 to
  0.75 mV; with atb at a rail 17.8 to 1.2 mV. The supply bench's window, 3 to 5 ms after the
  pulse, lies inside the restore phase, whose element across Cf holds out on n. At nominal
  matching the means over 150 to 152 ms differed by at most 0.59 mV; the mismatch samples were
  not run to 150 ms.
- Baseline after a 700 mV pacemaker pulse: 33.8 to 6.3 uV; after 100 mV 11.6 to 0.94 uV; after
  a clipping 20 mV pulse 11.1 to 1.1 uV; after 2 mV, 0.1 ms, which does not trip recover, 1.30 to
  3.6 uV. After a 5 mV pulse 1.22 to 3.8 uV. Output shift after a lasting 300 mV step: 4.99 to
  0.39 mV.
- Output mean shift under the 5 mV sine: 3.3 and 3.6 mV to 5.8 and 6.1 mV (limit 10).
- Input noise: 4.06 to 4.32 uVrms wide-band and 3.64 to 3.92 uVrms low-power at ff_hot, from
  the restore block's isolator junctions on p and n, which the noise bench counts.
- Test-injection gain against electrode gain: 0.015 and 0.021 dB to 0.069 and 0.074 dB at
  ff_hot.
- Own operating point: 12.5 to 16.4 mV at ff_hot over 30 samples and 14.2 to 18.9 mV at tt and
  60 C; at 27 and 37 C 10 of the 120 runs fall back, up to 638 mV, against 12 up to 127 mV.
- Supply current: 44.6 to 45.2 uA wide-band; low-power stays at 19.5 uA.
- Transient CMRR with 100 mV of common mode, wide-band: 75.3 to 73.2 dB.

Benches inside the restore phase
--------------------------------

The restore phase follows the power-up release too, and for up to 130 ms its elements take part
of any signal. Three places measured inside it:

1. The function bench fitted its gains from 5 ms after the release and read 35.9 and 36.9 dB at
   tt. It now fits from 75 ms after each release (commit df192fc), where the phase's
   small-signal corner is below 0.01 Hz: 39.96 and 39.98 dB at tt.
2. The production vectors stepped atb 4 ms after the release, and the wide-band gain through
   injection read -61.7 dB. The steps now come 100 ms after each release (commit c82da62).
3. mode_change_offset was reported as not measured, because signoff took 1.2 mV for a value in
   the wrong unit; the function bench now lists it in as_printed.

CI time and make typical in CI
------------------------------

The clean-clone run of ``.ci/run`` at commit 6eabe67, with an empty HOME on 8 cores, took 61
minutes against the 25 asked for: the tests took 9 minutes, the channel's rows 52 (3106 s) and its
faults 7, while make typical ran beside them. Its verdicts were SIGNOFF OPEN for the channel
(63 of 66 row items, the three open ones those in signoff/pending; 4 of 4 faults caught) and
SIGNOFF PASS for the op-amp. It still ended with exit 2, because signoff sim also exits 1 on a
missed row and make typical failed on pace_large at tt, which is pending. tools/typical_verdict.py
now judges each group as signoff run does (commit 27b562f). ``make typical`` at 27b562f in a clean
clone with an empty HOME then ended with exit 0 in 31 minutes, its one missed row pace_large,
which is pending; no whole ``.ci/run`` has run on that commit.

Attempts on the time:

1. The supply bench's window moved from 18 to 20 ms after the settle pulse to 3 to 5 ms; its 180
   mismatch runs were 44% of CI's processor time before.
2. The overload bench's step limit went from 20 to 100 us, which moved no figure by more than
   0.5 uV at tt.

The new rows added more than these saved: 300 operating points of dc_hold, 25 overload and 10
step transients and a fault on step_lp.

3. The supply bench starts with its supplies, iref and mode pin at DC (benches/
   channel_powered_dc.inc), which saves the ramp's 360 short steps: 22 to 14 s a run at tt and
   63 to 31 s at ss_cold, alone on a core. Its figures moved by at most 0.1% and 0.44 mV, and
   the worst out_offset sample of the CI run below reads 34.69 mV with the ramp as without it.
   The linearity, pulse and cm_range decks take a 100 us step limit in place of 20 us, which
   halved linearity and pulse and cut cm_range by a third, with every figure within 2% of its
   distance to its limit at tt, ss_cold and ff_hot. Starting pulse, cm_range and isolation at DC
   was tried and dropped, because their figures read the drift after power-up (cm_range fell
   from 104 to 80 dB at ff_hot in low-power mode). Larger steps in step and function, shorter
   windows and solver hints for a faster operating point gained little or moved figures. The
   inject transient is mostly its two register frames at 10 MHz, dc_hold is its operating point
   and cmrr is short AC runs, so these three stay as they are.
4. The monitor_wide_gate and recover_watches_vcm faults now fail one-corner rows (atb_vcm_hot at
   ff_hot, step_lp_tt at tt) that share their full rows' runs, so the fault check runs 4 and 1
   transients in place of 20 and 5: 158 s in place of 418 s.
5. The supply bench, which starts with its supplies at DC, takes KLU in place of Sparse
   (benches/channel_powered_dc.inc): a run at tt took 9 s against 14 s alone on a core, and its
   nominal and two mismatch samples at tt, ss_cold and ff_hot in both modes took 248 against 362
   processor-seconds. out_offset_mv moved by at most 0.02 mV and idd_ua by at most 0.001 uA. Kept.
   The decks that ramp their supplies were tried with KLU too: the inject deck then took more than
   600 s for its first 2 ms, against 21 s with Sparse, at 68 ms a timepoint against 20 ms and with
   2,727 timepoints in its first 0.3 ms, so they keep Sparse.
6. Most of the inject deck's time is its two register frames: 4,200 of its 5,481 accepted
   timepoints at tt fall in the 2.8 us of the frames, where the register's nodes hold the step
   near 0.7 ns at the local truncation error that reltol 1e-4 sets. A deck of the register alone
   took about as many, 2,029, in one frame. Raising trtol from 7 to 50 cut those to 611 and
   the inject run at tt from 145 to 67 s, with gain_delta_db within 0.002 dB, but over the three
   corners the inject frame at ff_hot no longer loaded (gain_delta_db -61.7 dB) and clip_lp at tt
   read 108.5 uV against 3.3 uV. The truncation error of the femtoampere nodes is part of the
   figures, so trtol stays at its default. Not kept.
7. chgtol, the floor under the charge that sets the truncation error of small nodes, from
   1e-14 to 1e-13 C: the register alone took 539 timepoints in a frame against 2,029, and the
   femtoampere nodes, whose charge is picocoulombs, should not feel it. Over the five corners
   at nominal matching the frames no longer loaded at ff_hot and ff_hot_rc_high (inject's
   gain_delta_db -58.8 to -67.0 dB, function's short_residual_db near 0 dB), and isolation's
   out_offset_mv moved by up to 1.8 mV. The register's flops need that floor. Not kept.
8. ``.option bypass=1``, which skips the evaluation of devices whose terminals have not moved:
   the inject run at tt took 98 s against 112 s beside it, but electrode_step_mv read 10.17 mV
   against 9.98 mV. Not kept.

The clean-clone run at commit 9fce4a2, with an empty HOME on 8 cores, took 29.5 minutes
(1,770 s) and ended with exit 0: the build 53 s, the tests 5.1 minutes (255 passed) beside the
rest, the channel's rows 1,589 s, its faults 91 s and the op-amp's configuration 39 s, with
make typical beside the rows until 1,463 s. No ../shared stood beside that clone, so its lock
item was not compared. A second clean-clone run, at 6e09e85, whose change touches only documents,
with ../shared beside it, passed the lock item of both configurations, gave the same value in
every row of values.csv and took 32.0 minutes (1,919 s), the channel's rows 1,726 s: the time
moves by about that much from run to run. Verdicts: SIGNOFF OPEN for the channel (66 of 68 row items; the open ones
are the two rows in signoff/pending; 4 of 4 faults caught), SIGNOFF PASS for the op-amp. The
runs' own times, summed (each run's wall time, with up to 17 runs on the 8 cores), were 12,400 s
for the channel's rows (supply 2,390, inject 1,900, overload 1,500, dc_hold 1,330, cm_range
1,130, function 810, cmrr 750, isolation 720, step 670, linearity 600) and 2,850 s for make
typical. An earlier session's clean-clone run, on a commit that did not reach main (its work is
in 89a74b5), took 51.5 minutes, with 20,900 s summed over the channel's rows; supply's KLU
(attempt 5) explains about 1,700 s of the 8,500 s between the two, and we have not found what
explains the rest.

The time is still 4.5 minutes over the 25 asked for. Until about 1,550 s every core is busy;
the channel's last rows end at 1,639 s on fewer cores, and the faults and the op-amp's
configuration leave most cores idle for the last 131 s. Running the two configurations side by
side, or make typical at a lower priority so that it fills that tail, would save at most about a
minute, since the work itself is about 13,000 core-seconds. The rest would have to come from
the number of runs the rows ask for (180 mismatch transients for out_offset, 300 operating points
for dc_hold, 180 AC runs for the CMRR rows), from make typical repeating every bench at tt, or
from the register's frames, which attempts 6 and 7 show cannot be made cheaper without losing
bits at ff_hot. No row is given fewer samples to save time.

Issue 16 added the chatter, crest-release, start-up and common-mode step rows, and the restore
phase made every transient bench wait about 150 ms after its release. Attempts on the time:

9. The transient benches whose rows need the register's state and not its frames hold its
   outputs through kit inverters (benches/channel_held.inc): the chatter deck took 56 s at tt
   against 259 s with the register, with restore_mean_mv within 0.02 mV, and the start-up deck
   gave the same reference-node figures within 0.001 mV. The function bench keeps the register
   and loads a real frame at every corner.
10. make typical ran after the sign-off instead of beside it. The first clean-clone run of that
    (commit 2f412d2) was stopped after 4 minutes: nproc reports OMP_NUM_THREADS, which .ci/run
    sets to 1, so the sign-off ran on one core. The cores are now counted with it unset.
11. The clean-clone run at 18955c2, with an empty HOME on 8 cores, took 40.1 minutes (2,405 s)
    and ended with exit 2 before make typical: the channel's rows took 2,072 s and its faults
    212 s, and one of the 60 operating points at tt and 60 C fell back (dc_hold_tt_converged).
    The runs' own times summed to 14,114 s (supply 3,310, dc_hold 2,284, function 1,621, overload
    1,060, cmrr 998, cm_step 886, cm_range 884). Four changes followed. The supply bench holds
    the register too (benches/channel_held_dc.inc): a run at tt took 3.3 s alone, with the same
    idd_ua and out_offset_mv to five figures at the five corners. The function bench's step
    limit went from 50 to 100 us (two thirds of the time, gain_db within 0.001 dB at tt), the
    overload bench's from 100 to 500 us and the inject bench's from 50 to 250 us (a fifth and a
    third less, figures within 0.37 uV and 0.002 dB at the five corners). 500 us in the pulse,
    step and isolation benches saved under 10% and was not kept, and KLU in dc_hold saved 19% but
    lost the operating point in one of 32 runs, so it was not kept either. The planted
    monitor_wide_gate fault, whose faulted runs with atb at vdd took 150 to 170 s, the longest of
    CI's tail, is judged with atb at 0 V, where it fails as well. The two configurations run side
    by side on every core, with the tests beside them.
12. make typical, which repeats every bench at tt, is left out of CI: with it the run would have
    taken about 6 minutes more on top of the rows.
13. The clean-clone run at 7ca1b27 took 30.5 minutes (1,828 s) and ended with exit 0: SIGNOFF
    OPEN for the channel with only the two dc_hold_room rows open, and SIGNOFF PASS for the
    op-amp. Its operating points, at 5000 Newton iterations, took 13.4 s a run against 7.6 s, so
    the bench went to 2000 (the note "Operating point not solved at tt and 27 or 37 C" above,
    attempts 10 to 12).

The clean-clone run at e59f408, with an empty HOME and ../shared beside the clone on 8 cores,
took 27.2 minutes (1,630 s) and ended with exit 0: the build about a minute, the tests 8.6
minutes (258 passed) beside the rest, the channel's rows 1,521 s and its faults 50 s, with the
op-amp's configuration (SIGNOFF PASS, 85 s of rows) beside them. The channel ended SIGNOFF OPEN,
77 of 79 row items, the two open ones the dc_hold_room rows of signoff/pending, and 5 of 5
faults caught. Both lock items passed.

Simulation
----------

- pfet_01v8_lvt has a minimum length of 0.35 um. A 0.15 um switch stopped ngspice with a model
  error, so every lvt PMOS switch is 0.35 um long.
- At gmin 1e-15 ngspice finds no operating point once a diffusion junction sits on p or n, which
  are tied only through teraohms (it does at 1e-13, or with no junction areas). The small-signal
  benches therefore hold p on vcm and n on out through 1e24 H inductors, which stand for what
  the settle pulse leaves and are 6e21 Ohm at 1 mHz. The transient benches need none, since they
  start from a supply ramp.
- The .noise operating point failed with the register's latches in the netlist. The small-signal
  benches now run the channel without the register, with its control pins held by kit inverters.
- The noise stand-in loops first used a 1e30 Ohm resistor, which broke the operating point. They
  now use 1 TOhm and scale the copied current instead.
- The trapezoid rule overstated the steep junction noise at the low end of the linear noise sweep
  by about 4%. measure.py now integrates each segment as a power law.
- The first clean-clone run with the extracted op-amp (the work of commit cedff49) gave no value for
  ratio_match, because the bias bench probed the op-amp's devices by their schematic names and
  the extraction renumbers them. The bench now writes every device's current with ``show``, and
  measure.py finds the tail and output devices by their nets in the netlist that ran. On the
  schematic and the extraction at tt the ratio mismatch reads 2.64% and 2.29%.
- signoff serves a command bench only the subcircuits of the cells it lists, so the model bench's
  channel met an unknown tgate_n (which shares spice/tgate.spice with the listed tgate). The bench
  adds the subcircuits of the channel's own files that the served netlist lacks.
- A command bench whose `cell` is set gives no figures unless the command reads
  $SIGNOFF_NETLIST. logic_sim therefore has no `cell`, and logic_flow compares the routed
  netlist's cells with the mode_reg subcircuit that signoff serves.
- ORFS's 6_final.v leaves out antenna diodes with the fill and tap cells, and OpenROAD writes
  ports in alphabetical order. The routed netlist is written from 6_final.odb, and the converter
  takes the channel's pin order with --ports.
- Icarus cannot elaborate the kit's cell timing views with -gspecify. The gate-level logic bench
  uses the functional views with a 1 ns unit delay, without which the shift chain raced.
- With the tests beside the sign-off (`make -j2 check`), the parent's jobserver reached the stock
  flow's makefile, which then stopped on a missing floorplan SDC. flow/run.sh clears MAKEFLAGS
  before it calls the flow.
