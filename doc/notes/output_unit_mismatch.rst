Gain error of the outputs under mismatch
========================================

The project row tf_gain_mismatch holds the largest gain error of the five outputs against their
transfer functions to 1.5 dB at the worst of 30 mismatch samples at the typical corner. The worst
term is ap at f0 in the 10 kHz range. ap is the follower's copy less two band-pass units, so every
error of a band-pass unit counts twice there, and so does every error of the follower's loop
copy zl, which scales v1 and with it bp.

All figures below are from bench ``five`` with ``--samples 30`` at tt on the schematic. A change
in the number of devices reorders the mismatch draws, so samples of different circuits are not
paired, and the spread (σ over the 30 samples) and the count above 1.5 dB compare them better
than the worst sample alone.

Terms on the merged circuit
---------------------------

The merged circuit of the first round read 4.37 dB at sample 12 (ap at f0, 4.37 dB in the 10 kHz
range and 2.97 dB in the 100 kHz range), σ 0.70 dB, 9 of 30 above 1.5 dB. In that sample bp at
f0 is 2.68 dB high and lp at f0/4 0.95 dB high as well, so the whole loop is scaled, which points
at zl. The terms were separated on scratch copies of the project with the kit's instance switch
mm_ok=0 on parts of the circuit.

.. list-table::
   :header-rows: 1

   * - Without mismatch
     - Largest gain error
     - Samples above 1.5 dB
   * - nothing
     - 4.37 dB
     - 9
   * - follower
     - 2.08 dB
     - 6
   * - follower, output units' PMOS copies and diodes
     - 1.17 dB
     - 0
   * - follower, output units, output pairs and their tails
     - 0.99 dB
     - 0

Besides the follower, the output units' PMOS copies are the largest term. The output pairs
against the loop pairs (tails and pair devices) add about 0.2 dB.

Why the two ranges differ
-------------------------

The 1.5 um by 1.5 um output units ran at an inversion coefficient of about 0.9 at 96 nA in the
100 kHz range and about 0.09 at 9.6 nA in the 10 kHz range. A threshold step moves the current by
ΔVt·gm/I, and gm/I is highest in weak inversion, so the same draw gives about 1.5 times the
current error in the 10 kHz range. The same cause broke the lead of the first attempt (below). In
moderate inversion the diode's gm/I falls and its gate capacitance rises, so its pole follows
the tail less than tenfold, and the OTA bench showed −2.23° at f0 in the 100 kHz range against
−1.18° in the 10 kHz range. The lead's zero is set by the input pair (W/L 10, weak inversion in
both ranges) and moves exactly tenfold, so a lead that fits the 100 kHz range overcompensates
the 10 kHz range.

Speed, matching and power
-------------------------

In weak inversion a unit's current error goes as 1/sqrt(A) of its gate area, while the pole of
its diode goes as I/(A·N), with N the devices on the diode. At a fixed pole, halving the error
costs four times the current. OTA1's output diode dob carried ten copies of 2.25 um² at half the
tail. Four times the area alone would put its pole four times lower, about −8° at f0 in the
100 kHz range, and a lead from n1 large enough to cancel that (0.3 to 0.4 pF) adds to C1 and moves
f0 by about 3%.

Doubling the output pair's current and taking one copy per tail for each output halves the
devices on dob (ten copies and the diode become five and the diode) and doubles its gm. Units of
four times the area then keep the pole where it was. The error of bp against the damping unit
goes as 1/A(copy) + 1/A(diode), which falls from 1/4.5 + 1/2.25 to 1/9 + 1/9 (per um²), so σ
drops to 0.58 of its value (0.55 for ap). This costs one tail more, 0.195 uA in the 100 kHz range
and 19.5 nA in the 10 kHz range. OTA2's output units carry two copies per diode and have less lag
to spare, so they only doubled their area.

Attempts
--------

1. First round: output units at twice the area with a lead capacitor from n1 to dob (0.46 pF).
   The band-pass unit's phase at 2 f0 stayed within 0.8° in the 100 kHz range at all three
   corners, but the 10 kHz range was overcompensated (+6.2° at 2 f0) for the reason above, and the
   lead added 9% to C1. Dropped.

2. OTA1's output pair at twice the damping tail (two tail cells and two devices a side), one
   6 um by 1.5 um copy per tail for each output (W/L 4, weak inversion in both ranges), and
   OTA2's output units at 3 um by 1.5 um. OTA1's output phase at f0 is −1.96° and −1.22° in the
   two ranges (bench ``ota``), and gm of its output units sits 1.1% below the damping pair's in
   the 100 kHz range instead of 1.5%. The worst sample reads 1.76 dB (sample 22, ap at f0 in the
   10 kHz range), σ 0.34 dB, 5 of 30 above 1.5 dB. With the follower held ideal it reads 1.64 dB
   (3 above, σ 0.28 dB), and with the output units also held ideal 0.91 dB. Kept.

3. As 2, with 8.5 um by 2.1 um units (18 um²). The lag at f0 rose to −3.48° and −2.09°, tf_phase
   at the typical corner to 16.1°, and the worst sample read 1.83 dB (4 above 1.5 dB), because the
   lag's gain error at 2 f0 grew by more than the matching gained. Dropped.

What remains
------------

dob's own error is common to every output of OTA1 and enters ap twice, about 2.5% σ at 9 um² in
the 10 kHz range, so ap at f0 keeps about 6% σ from OTA1 alone. Less would need a third tail on
the output pair (beyond the supply that was given to this repair) or a lead into n1 with C1
reduced to match, which lies in dido_core. The row stays in the pending list, and the follower's
copies are repaired apart.
