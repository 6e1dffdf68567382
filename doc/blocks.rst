Blocks of the first cut
=======================

The block tables on this page come from the schematic at the typical corner (tt, 1.2 V, 27 °C),
run on 2026-12-25 with ``signoff sim signoff/biquad.toml BENCH --corner tt`` before the core was
drawn, so before its fingers and its smaller C1 and C2. They have not been run again since. The block benches
(ota, core, docf, bias) drive one block with bench stand-ins for its neighbours. The whole-circuit
figures come from the benches of the specification's rows.

OTAs
----

Bench ``ota``. The tails are held at 192 nA (100 kHz range) and 18.6 nA (10 kHz range) by
bench sources, and each pair is driven differentially around vcm.

.. list-table::
   :header-rows: 1

   * - Figure
     - 100 kHz range
     - 10 kHz range
   * - slope factor n of the input pair
     - 1.243
     - 1.227
   * - gm of the damping pair, integrating pair (OTA1), loop pair (OTA2)
     - 2.987, 2.987, 2.984 uS
     - 0.2938, 0.2938, 0.2934 uS
   * - gm of the output units (OTA1 bp, br, hp and OTA2 lp)
     - 2.953, 2.958 uS
     - 0.2926, 0.2930 uS
   * - excess phase at f0 of the damping, integrating and OTA2 loop units
     - +0.05°, −0.26°, −0.53°
     - +0.86°, +0.36°, +0.33°
   * - the same at 2 f0
     - +0.28°, −1.08°, −1.04°
     - +1.85°, +0.12°, +0.58°
   * - phase of the OTA1 output units (bp, br, hp, ap) at f0 and 2 f0
     - −1.96°, −3.91°
     - −1.22°, −2.43°
   * - phase of the OTA2 output units (lp, hp) at f0 and 2 f0
     - −1.15°, −2.29°
     - −0.76°, −1.52°
   * - supply current of OTA1, OTA2
     - 2.11, 0.96 uA
     - 0.205, 0.093 uA

The three Q-setting units cancel the lag of their PMOS diode with a lead capacitor (0.18 pF,
0.71 pF and 0.35 pF), so their residual phase at f0 stays within 0.86° in both ranges. OTA1's
output pair runs at twice the damping tail and each output takes one 9 um² copy per tail. No
diode has a cascode, and the copies' cascodes sit on the replica lines pc (loop units) and pco
(output units) from the bias tree. The bench holds pc and pco with replicas of its own.

Bench ``core`` closes the loop with the same stand-ins and a current source on n1. It gives
f0 = 97.33 kHz, Q = 0.992 (100 kHz range) and f0 = 9.544 kHz, Q = 0.973 (10 kHz range) for
a tail ratio of 10.3 set in the bench. Raising the damping tail nb1 alone by 44% moves f0 by
+0.44% and brings Q to 0.693 (ideal 1/1.44 = 0.694), which the rows gm1_step_f0 and gm1_step_q
hold at every corner.

Follower
--------

Bench ``docf``. An ideal sink stands in for the bias tree on fb (300 nA and 30 nA), the
photodiode is 2 pF with 1 GΩ and a mean of 30 nA (100 kHz range) or 3 nA (10 kHz range), and
n1 and the output pins are held by sources.

.. list-table::
   :header-rows: 1

   * - Figure
     - 100 kHz range
     - 10 kHz range
   * - input pin voltage
     - 0.341 V
     - 0.215 V
   * - input pole with 2 pF
     - 3.3 MHz
     - 0.35 MHz
   * - first mirror pole, output diode pole
     - 10.1 MHz, 2.7 MHz
     - 1.04 MHz, 0.64 MHz
   * - phase of zl and of the output copies at f0 and 2 f0
     - −4.1°, −8.4°
     - −2.7°, −5.4°
   * - largest gain error of a copy up to 2 f0
     - 2.03%
     - 1.28%
   * - DC error of zl, nominal
     - 1.28 nA
     - 1.01 nA
   * - DC error of zl, 30 samples (``--samples 30``)
     - −9.7 to 10.6 nA
     - −0.16 to 2.09 nA
   * - local loop phase margin, 1 pF and 10 pF photodiode
     - 61.9°, 57.4°
     - 61.6°, 60.5°
   * - supply current, fb included
     - 1.82 uA
     - 0.18 uA

The DC error includes about 0.97 nA that the bench's 1 GΩ photodiode shunt takes from the mean
(the bench also prints the error referred to the current entering the pin). The 10 kHz range
keeps its worst sample under the 2.7 nA that its f0 budget allows. In the 100 kHz range the error
matters little, since it is 7% of OTA2's 192 nA tail and lowers gm2 by 0.5% at most.

Bias tree
---------

Bench ``bias`` loads each output with copies of the devices that it drives in the core.

.. list-table::
   :header-rows: 1

   * - Figure
     - 100 kHz range
     - 10 kHz range
   * - tail current nb1 (damping and output pairs), nb2 (integrating and loop pairs)
     - 195.8 nA, 192.8 nA
     - 19.28 nA, 19.28 nA
   * - tail ratio of nb2 between ranges
     - 10.00
     -
   * - follower bias fb
     - 311.7 nA
     - 31.1 nA
   * - vcm
     - 590.4 mV
     - 590.5 mV
   * - tail drain voltage of the replica
     - 185 mV
     - 163 mV
   * - settling of the tails after a range step up, down
     - 8.8 us, 17.9 us
     -
   * - supply current
     - 0.74 uA
     - 0.36 uA

Whole circuit
-------------

With the extracted core, bench ``five`` gives f0 = 98.49 kHz, Q = 1.011 (100 kHz range) and
f0 = 9.900 kHz, Q = 1.015 (10 kHz range), a range ratio of f0 of 9.95, in the sign-off run
(``signoff run signoff/biquad.toml``, 2026-12-25). Bench ``idd`` gives 5.77 uA and 0.87 uA, which
the blocks above account for (5.63 uA and 0.85 uA, with the bias tree at 0.74 uA and 0.36 uA).
Both f0 values sit inside the centring windows of the Architecture (Budgets), 95.1 to 100.2 kHz
and 9.70 to 9.92 kHz, the 10 kHz range close to its upper end, which keeps the worst mismatch
sample at ss_cold above 8 kHz (see the note on f0 centring).

Departures from the plan
------------------------

- No unit has an NMOS turn-around. The three Q-setting units and OTA2's output units each copy
  their PMOS diode twice against a sink built like the tail, and OTA1's output pair runs at twice
  its tail with one copy per output and tail (see the notes on loop units, on output DC at zero
  input and on gain error under mismatch).
- No diode has a cascode. The copies' cascodes sit on replica lines from the tree, pc for the
  loop units and pco for the output units, and pco reaches the core on its nc port.
- Damping and output pairs sit on tail line nb1, and both integrating paths on nb2, so gm1 tunes
  Q at a fixed f0 (design review, R2). The tree gives nb1 a trim finger of its own in the
  100 kHz range.
- C1 is 4.70 pF and C2 3.71 pF instead of 5 pF each. Two loop units' lead capacitors end on n2,
  the sinks' msd devices couple n1 onto vcm (see the note on output DC at zero input), and the
  drawn wiring adds about 110 fF on each node, which does not follow the capacitor corner (see
  the note on f0 centring).
- The core is drawn (see the layout page). Its tail units have two 2 um fingers, its input pairs
  two 5 um fingers, the sinks' msd devices four 5 um fingers and the output mirrors two fingers,
  and the schematic states them, because the kit's NMOS model carries a strong narrow-width
  effect in weak inversion (see the note on the fingers of the drawn core).
- Every sink against a tail is a tail cell under a device (msd) at the pair's density, which holds
  the cell's drain where the tail's drain sits.
- Tail units are 4 um by 16 um (two fingers), four times the plan's area, which brought the spread of Q over
  30 samples from about 6% to 3% (σ). The larger gate load slows the tails' settling after a
  range step to 8.8 us against the plan's 5 us, and the range-step row still holds (23.5 us at
  tt and at ss_cold, ``signoff run``).
- The follower's common-gate branch and its first mirror both carry 2.5/8 of fb less iin, which
  keeps its largest output below OTA2's tail, and a PMOS clamp holds the pin when the input
  exceeds that. Its output diode carries fb/16, so the copies are small and fast. Its supply is
  1.82 uA in the 100 kHz range. The lead zero of its regulating
  amplifier is set by a PMOS diode whose current follows the amplifier's.
- The tail replicas drive the tail gate through an NMOS follower (see the note on the tail
  replica). The follower draws its supply through a limit of about 100 nA and reaches the core's
  tail line through 1 MOhm, so that the line ramps after a step up at a pace that the loop units'
  diodes follow (see the note on the band-pass peak after a range step).
- Every switched tail group of the tree has a charge dummy. The generator's add group is parked
  on a copy of the generator in the 10 kHz range instead, which costs 30 nA in that range.

Ambient-light canceller
-----------------------

The canceller (dido_acl) is off unless its pin acl is high. Its devices fall into five groups.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Reason
   * - sense
     - a copy of the follower's output diode (in dido_docf), a thick-oxide diode of 100 units and one unit on the integrator
     - the loop's mean plus half a sink unit, scaled to a hundredth
   * - reference
     - a half sink unit (in dido_docf) and a sixth of an OTA2 tail (29.6 nA, 2.96 nA), a thick-oxide diode of 100 units and one unit on the integrator
     - the pedestal plus half a sink unit, so the half units cancel
   * - integrator and control
     - 10 pF MIM capacitor to vdd, a low-voltage PMOS of 2.5 um by 0.5 um with a source resistor of 100 kOhm (1.17 MOhm in the 10 kHz range)
     - the servo's unity gain below f0/50 at the largest mean
   * - sink and restoring copies
     - thick-oxide NMOS diode, sink on iin and replica (40 um by 2 um), thick-oxide PMOS diode and copies on lp, br and ap
     - no leak into the pins with the gate at the rail
   * - overload
     - a twin of the follower's clamp (in dido_docf), a detector against half the reference, a NOR gate and a thick-oxide switch with a fifth of an OTA2 tail
     - slews the integrator during a light step

Budget and the figures at tt of the sign-off run ``signoff run signoff/biquad.toml`` of
2026-12-25 (core extracted, other blocks as schematics). The datasheet gives the other
corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - Bench
   * - mean held, 100 kHz and 10 kHz range
     - 2 uA, 0.2 uA
     - 2 uA, 0.2 uA
     - acl_ac
   * - f0 and Q at ten times and at the largest mean against the row mean
     - ±2%, ±0.05
     - −0.18%, +0.0008
     - acl_ac
   * - servo unity gain at the largest mean, and phase margin
     - f0/50, 60°
     - 937 Hz and 92 Hz, 89.7°
     - acl_loop
   * - light step to the largest mean under a full-scale tone
     - 2 ms, 20 ms
     - 204 us, 3.38 ms
     - acl_step
   * - own supply at the row mean, besides the restoring copies
     - 0.15 uA, 0.03 uA
     - 66.5 nA, 12.7 nA
     - acl_idd
   * - supply with acl low
     - 1 nA
     - 0.67 nA, 0.73 nA
     - acl_idd

