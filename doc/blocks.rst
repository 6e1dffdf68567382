Blocks of the first cut
=======================

Every figure on this page comes from the schematic at the typical corner (tt, 1.2 V, 27 °C),
run on 2026-12-25 with ``signoff sim signoff/biquad.toml BENCH --corner tt``. The block benches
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
     - 1.240
     - 1.225
   * - gm of the damping pair, integrating pair (OTA1), loop pair (OTA2)
     - 2.993, 2.993, 2.990 uS
     - 0.2942, 0.2943, 0.2939 uS
   * - gm of the output pairs (bp, br, hp, lp units)
     - 2.949 uS
     - 0.2927 uS
   * - excess phase at f0 of the damping, integrating and OTA2 loop units
     - −0.36°, −0.13°, −0.42°
     - +0.36°, +0.40°, +0.36°
   * - the same at 2 f0
     - −0.57°, −0.81°, −0.84°
     - +0.84°, +0.20°, +0.66°
   * - phase of the OTA1 output units (bp, br, hp, ap) at f0 and 2 f0
     - −2.23°, −4.46°
     - −1.18°, −2.35°
   * - phase of the OTA2 output units (lp, hp) at f0 and 2 f0
     - −0.81°, −1.62°
     - −0.51°, −1.02°
   * - supply current of OTA1, OTA2
     - 1.92, 0.96 uA
     - 0.186, 0.093 uA

The three Q-setting units cancel the lag of their PMOS diode with a lead capacitor (0.18 pF,
0.71 pF and 0.35 pF), so their residual phase at f0 stays within 0.42° in both ranges.

Bench ``core`` closes the loop with the same stand-ins and a current source on n1. It gives
f0 = 97.79 kHz, Q = 0.996 (100 kHz range) and f0 = 9.555 kHz, Q = 0.979 (10 kHz range) for
a tail ratio of 10.3 set in the bench. Raising the damping tail nb1 alone by 44% moves f0 by
+0.44% and brings Q to 0.696 (ideal 1/1.44 = 0.694), which the rows gm1_step_f0 and gm1_step_q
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
     - 195.5 nA, 192.4 nA
     - 19.24 nA, 19.24 nA
   * - tail ratio of nb2 between ranges
     - 10.00
     -
   * - follower bias fb
     - 310.7 nA
     - 31.0 nA
   * - vcm
     - 590.4 mV
     - 590.5 mV
   * - tail drain voltage of the replica
     - 184 mV
     - 163 mV
   * - settling of the tails after a range step up, down
     - 7.8 us, 16.5 us
     -
   * - supply current
     - 0.72 uA
     - 0.35 uA

Whole circuit
-------------

Benches ``ac_hi`` and ``ac_lo`` give f0 = 97.38 kHz, Q = 0.998 (100 kHz range) and f0 = 9.787
kHz, Q = 1.003 (10 kHz range), a range ratio of f0 of 9.95. Bench ``idd`` gives 5.73 uA and
0.95 uA, which the blocks above account for (5.60 uA and 0.92 uA, with the bias tree at 0.72 uA
and 0.35 uA now that its nc generator is gone). Both f0 values sit inside the centring windows
of the Architecture (Budgets), 95.1 to 100.2 kHz and 9.70 to 9.92 kHz.

Departures from the plan
------------------------

- No unit has an NMOS turn-around. The three Q-setting units and the output units each copy
  their PMOS diode twice against a sink built like the tail (see the notes on loop units and on
  output DC at zero input). The nc line of the tree is held at vss.
- Damping and output pairs sit on tail line nb1, and both integrating paths on nb2, so gm1 tunes
  Q at a fixed f0 (design review, R2). The tree gives nb1 a trim finger of its own in the
  100 kHz range.
- C2 is 3.86 pF instead of 5 pF, because the lead capacitors of two loop units end on n2.
- Tail units are 4 um by 16 um, four times the plan's area, which brought the spread of Q over
  30 samples from about 6% to 3% (σ). The larger gate load slows the tails' settling after a
  range step to 7.8 us against the plan's 5 us, and the range-step row still holds (33.6 us at
  tt, 41.8 us at ss_cold).
- The follower's common-gate branch and its first mirror both carry 2.5/8 of fb less iin, which
  keeps its largest output below OTA2's tail, and a PMOS clamp holds the pin when the input
  exceeds that. Its output diode carries fb/16, so the copies are small and fast. Its supply is
  1.82 uA in the 100 kHz range. The lead zero of its regulating
  amplifier is set by a PMOS diode whose current follows the amplifier's.
- The tail replicas drive the tail gate through an NMOS follower (see the note on the tail
  replica), and every switched finger group of the tree has a charge dummy.
