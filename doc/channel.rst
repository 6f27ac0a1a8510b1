Channel design notes
====================

The channel is a capacitive-feedback amplifier around one folded-cascode op-amp. Each electrode
reaches the op-amp through 100 MIM units of 300 fF, and one unit feeds back from out to n, so
the gain is the unit ratio of 100 at every capacitor corner. The op-amp inputs (p and n) and the
output sit at vcm, half of vdd from a poly divider. Teraohm pseudo-resistors give the lower corner.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Note
   * - op-amp
     - spice/opamp.spice
     - PMOS lvt pair (four 80/1 um units a side), degenerated lvt sinks that take the pair's
       current away from the folded branch, cascoded PMOS mirror, floating class-AB control and
       a 26 pF Miller pair with nulling resistors. Drawn in layout/opamp.tcl and simulated
       extracted in the channel.
   * - bias
     - spice/bias.spice
     - Wide-swing cascode mirror of iref, three 0.5 uA units a branch, and the lines that do not
       follow the mode pin (vcp and the fixed branch vpf). vcm and recover's window edges vwh and
       vwl come from one string of 22 poly resistors. Two channels will share it.
   * - distributor
     - spice/distributor.spice
     - The channel's own copy of the scaled branches and of the references that follow them
       (vbp, vbn, vcn, vabp, vabn). The mode pin opens two units of each scaled branch, and
       settle_all forces the low-power units. The folded-branch and class-AB references follow
       the tail's ratio through cascodes that copy the tail's drain voltage.
   * - pseudo-resistor
     - spice/pseudores.spice
     - An lvt element in a well on vcm, its gate from prbias, and an off isolator on the b side
       in a well of its own tied to b, whose junction is the element's other half. prbias holds
       a five-element replica at the leakage of a reference junction, so the element tracks
       the junctions on p and n over temperature and process. While the register's settle is
       asserted, a T-switch makes prbias's amplifier a follower that puts its reference node
       on vcm, so the loop starts within microseconds.
   * - overload recovery
     - spice/recover.spice
     - Two comparators against vwh and vwl, 9/22 of vdd either side of vcm, and an edge
       detector on the mode pin trip a stretcher that fills a MOS hold capacitor of about 6 pF
       to vdd however short the trip, and a 1.9 nA sink, copied from iref through like units,
       empties it. settle_all, the OR of the register's settle and the timer, closes the settle
       switches for 3.2 to 4.2 ms after out last left the window or the mode pin changed.
   * - restore
     - spice/restore.spice
     - An NMOS and a PMOS in parallel across Cf and a copy from p to vcm, reached through lvt
       isolators in a well on vcm. Their gates are reset to replicas during settle and ramp to
       the rails at about 6 V/s from 8 pA copied from iref, which fades the elements after
       every release of settle_all.
   * - common-mode watch
     - spice/cmwatch.spice
     - Two comparators on p and n against vcm +/- 2/22 of vdd, each qualified by a 0.2 nA source
       into a MOS capacitor for 8 to 30 ms, trip recover through its trip input.
   * - settle switch
     - spice/tsettle.spice
     - T-switch: lvt PMOS on the a side in a well on vcm, a rail-bodied transmission gate on
       the b side, mid node clamped to vcm while open. It opens 17 to 55 us after its enable
       falls.
   * - transmission gate
     - spice/tgate.spice
     - lvt pass devices with their own inverter; tgate_n closes on a low enable, and tgate_bus
       is the narrow, long gate that faces atb.
   * - mode register
     - rtl/mode_reg.sv
     - Keyed 14-bit sliding window. ``make spice`` routes it with the kit's OpenROAD flow on
       sky130_fd_sc_hd (flow/) and the channel simulates the routed netlist.
   * - top
     - spice/biopreamp.spice
     - Written by spice/gen_biopreamp.py: the capacitor array, the switches and the blocks.

We bias every well that touches p, n or the pseudo-resistors at vcm. A well on vdd leaks
picoamps into p at 85 C, which the teraohm stack turns into volts. The pseudo-resistor uses lvt
devices because their diffusions leak about a fifth of pfet_01v8's, and each junction on p or n
adds its 4kT n G of current noise across the input capacitance.

Settle
------

rst_n must stay low, or a frame must keep the settle bit set, for at least 200 us after the
supply, iref, the mode pin and the electrode potentials are stable. The settle switches then
join n to out and p to vcm, so the op-amp comes to its offset. Without the pulse, a few
millivolts between p and n reach out a hundred times larger and the pseudo-resistors need hours
to restore them at ss_cold. The SoC pulses rst_n after power-up and after each step of the
supply. A change of the mode pin starts recover's hold, which settles the channel at the new
bias without the pulse.

The rst_n pulse also starts prbias. Its reference node is charged only by junction leakage, so
without the pulse it stays far below vcm after power-up, or behind vcm after an upward supply
step, and the feedback element stays off for minutes at room temperature. 1 ms after the release
the node is within 5 mV of vcm at every corner. The element's gate then sits on the side where
the element conducts more than at its operating point, about 120 mV below it at tt, and reaches
it within 3 mV in 1 ms at ff_hot and within 25 mV after 20 ms at tt. At ss_cold the gate
starts about 45 mV above its operating point, which there is set by the simulator's gmin.
recover's holds do not restart prbias, whose operating point depends on neither the mode nor an
overload.

While settle is asserted the channel's distributor runs the low-power currents whatever the mode
pin says. The settle loop has unity feedback through the switch resistance and the 30 pF at n,
and only the lower gain-bandwidth keeps it stable (45.5 degrees at ss_cold_rc_low with the
wide-band currents, 61.3 with the low-power ones). The forcing acts on this channel's op-amp
alone, so a recovery in one channel of a pair leaves the other at its own bias. The wide-band currents return as soon as settle is
released, but the switches open 17 to 55 us later, so the op-amp's offset at its wide-band bias
is the one stored on n.

The feedback element must conduct alike on both half-waves of a 0.5 V output swing. Its out-side
device therefore sits in a well that follows out, with its gate on vdd, and the settle switch's
out side has its bodies on the rails. Any diffusion on out in the vcm well forward-biases at the
crest at 85 C and pumps charge onto n or vcm.

Restore phase
-------------

The settle switches open abruptly, so every release of settle_all, after rst_n, the settle bit or
a trip of recover, stores the electrodes' instantaneous input on Cin. With the teraohm elements
out would keep a hundred times that value, up to 0.5 V under a 5 mV-peak signal, and recover
would trip again on the next crest. Each release is therefore followed by a restore phase. The
restore block's elements start strong and fade as their gates ramp, so the stored value leaves
through them while the signal keeps its swing. We use an NMOS and a PMOS in parallel because each
conducts exponentially on the half-wave on which out is its source, and the pair is odd about
zero. A single device conducts on one half-wave and saturates on the other, so it rectifies the
signal and moves the mean.

.. list-table::
   :header-rows: 1

   * - Corner
     - Elements let go after the release
     - Out's mean after the phase, 5 mV-peak 50 Hz sine, nominal devices
   * - tt
     - about 100 ms
     - within 5.0 mV
   * - ss_cold
     - about 130 ms
     - within 19.1 mV
   * - ff_hot
     - about 55 ms
     - within 21.9 mV

The mean that the phase leaves depends on how closely the two elements let go together. With
equal gate capacitors out's mean was left 14 to 19 mV low at tt, and with the PMOS gate ramped
1.33 times faster, the ratio of the two elements' slope factors, 72 to 83 mV high. A gp
capacitor 6% smaller than gn's leaves it within 5 mV at tt. Device mismatch undoes this trim,
and at ss_cold_rc_low in low-power mode some mismatch samples fail the restore row's 50 mV
bound. The elements' diffusions face the rails, where at 85 C an n+ junction leaks 0.2 pA, so
each element reaches n or p through an lvt isolator in a well on vcm that the phase turns off
with the elements. The isolators add one minimum diffusion to the junctions on p and on n.

The transient benches start their events 150 ms after the power-up release, once the restore
phase of that release is over, and the overload rows read the baseline 150 ms after recover's
release. The function bench, whose 50 uV sine gives only 5 mV at out, fits its gains from 75 ms
after each release, where the phase's small-signal corner is below 0.01 Hz. The supply bench keeps its window 3 to 5 ms after the pulse, because with quiet
electrodes the restore element holds out on n, where it stays after the phase. The small-signal benches hold the restore block in its finished
state (benches/restore_idle.inc).

Common-mode watch
-----------------

A lasting common-mode step on both electrodes, from a re-seated electrode or a half-cell shift,
passes through Cin onto p and n, and their elements hold it there for hours at tt and below, so the
electrodes rather than the bias would set the op-amp's input common mode. cmwatch compares p and n
with taps of the vcm divider 2/22 of vdd either side of vcm, each edge on a pair of its own whose
p and n devices share one side, so p and n see only gates. A crossing that lasts 8 to 30 ms trips
recover, whose hold puts p and n back on vcm; a crossing that ends empties the qualify capacitor
at once, so mains common mode that crosses an edge for at most half of each period never trips
it. A differential signal leaves the common mode alone and never reaches the watch.

Test port
---------

A frame is 14 bits at up to 10 MHz, first bit first: the key 0xA6 (MSB first), the settle bit,
mode[1], mode[0], then those three bits inverted. The register loads whenever the last 14 bits
form a valid frame, and it is never cleared, so a lost clock edge costs one frame only.

.. list-table::
   :header-rows: 1

   * - Code
     - Mode
     - Effect
   * - 00
     - normal
     - test capacitor on vcm, atb disconnected
   * - 01
     - inject
     - test capacitor on atb
   * - 10
     - inputs shorted
     - inp and inn joined ahead of the input capacitors
   * - 11
     - bias monitor
     - atb carries vcm

The tester reads vcm in bias-monitor mode, parks atb there and only then loads inject, because
any difference steps out by the same amount.

Another block may hold atb at either rail while the channel is in normal mode. The atb-facing
gates are therefore lvt devices 0.42/4 um and 0.84/4 um, whose off leakage at 85 C moves vcm by
less than a millivolt. A wide gate there leaked a microamp into vcm, which sits behind the
550 kOhm of its divider.
