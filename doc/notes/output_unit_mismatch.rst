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
reduced to match, which lies in dido_core. The follower's copies are treated below.

Follower copies
---------------

The follower's diode and its four copies are 1.1 um by 2.25 um PMOS devices in weak inversion,
where a copy's current error is σ(Vt) times gm/I, about 30 /V at 27 °C. With σ(Vt) of 1.4 mV for
that area, each device has 4.2% σ and a copy against zl 5.9% σ. The first mirror (3.5 um by
1.45 um) adds 4.1% σ to the gain of all five outputs alike. The diode's pole is gm over the gate
load of five devices, and gm in weak inversion is set by the diode's current alone, so at a fixed
current the error falls as one over the square root of the area while the pole falls as one over
the area. Halving the error at the same pole takes four times the area and four times the bias.
The diode and every copy carry that bias, so each doubling costs 2.5 sink units, about 98 nA at
the typical corner in the 100 kHz range, and the 0.2 uA allowed for the follower pays for one
doubling only. Twice the bias also doubles the copies' DC error from their drain voltage (0.55 nA
at ff_hot in the 100 kHz range, see the note on the follower's DC error at zero input). In the
10 kHz range the copies carry 2 to 5 nA, so no practical W/L takes them out of weak inversion. The
phase row leaves about 5° at 2 f0 (tf_phase 13.3° at tt and 15.3° at ff_hot against 20°), and
halving the diode's pole in the 100 kHz range costs about 4° there. The same lag moves
ap_phase_f0, which reads −190.4° at ff_hot against −190°.

Every figure below comes from ``signoff sim signoff/biquad.toml five --corner tt --samples 30`` on
the schematic. A change of the device count or order, and the kit's mm_ok=0, shifts the mismatch
draws of the devices behind it, so two netlists see the same draws only where their device lists
agree. The rows are therefore grouped by draw order. The rows without mismatch set mm_ok=0 on a
scratch copy of dido_docf and see yet other draws, so they compare as distributions only.

.. list-table::
   :header-rows: 1

   * - Follower
     - Worst of 30
     - Samples above 1.5 dB
     - tf_phase, tt, nominal
   * - merged circuit, before the DC repair
     - 4.37 dB
     - 9
     - 13.8°
   * - as built now (draws of the merged circuit)
     - 4.38 dB
     - 9
     - 13.3°
   * - attempt 4: as built now, first mirror 4.9 um by 2.03 um
     - 4.24 dB
     - 7
     - 14.6°
   * - as built now, diode and copies without mismatch
     - 1.80 dB
     - 8
     -
   * - as built now, whole follower without mismatch
     - 2.32 dB
     - 3
     -
   * - intermediate build with the nmos range switch (other draws)
     - 2.60 dB
     - 15
     - 13.3°
   * - attempt 1: diode and copies 1.1 um by 4.5 um, bias one sink unit, first mirror 2 um by 3.3 um
     - 2.50 dB
     - 7
     - 19.4°
   * - attempt 2: diode and copies 2.2 um by 2.25 um, bias one sink unit
     - 2.56 dB
     - 10
     - 14.0°
   * - attempt 3: as attempt 2, first mirror 4.9 um by 2.03 um
     - 2.56 dB
     - 8
     - 15.3°
   * - intermediate build, diode and copies without mismatch
     - 2.30 dB
     - 4
     -
   * - intermediate build, whole follower without mismatch
     - 2.09 dB
     - 5
     -

Attempt 1 doubled the copies' area by length at twice the bias. The longer devices run at four
times the density, closer to moderate inversion, and the first mirror had to follow that density,
so the copies lagged more and tf_phase reached 19.4° at tt, which leaves nothing for the fast hot
corner. It was dropped. Attempt 2 doubled the area by width at twice the bias, which keeps the
density, the pole and the first mirror. It cost 0.7° of tf_phase and about 0.1 uA and moved the
worst sample by 0.04 dB. Attempt 3 also doubled the first mirror and cost 2° more for no change of
the worst sample. Both were dropped, because the worst sample did not move and the supply has
little room.

With the draws of the merged circuit, the worst sample (12) has every output's DC gain 11% to 12%
high in the 10 kHz range, which is the follower's first mirror at 2.7σ, and bp 22% above lp at
f0, which is OTA1's band-pass unit. ap is zap less twice bp, so it reads 1.66 at f0 and 4.4 dB.
Attempt 4 doubled the first mirror's area alone. It brought that sample to 4.24 dB and cost 1.3°
of tf_phase, so it was dropped.

The follower's mismatch is worth 0.3 to 2 dB on the worst sample, depending on where the draws
land, but an ideal follower still leaves 2.1 to 2.3 dB, so the row cannot be met from the
follower. Its first mirror and copies need about four times their area with four times their
bias to halve their share at the same speed, which costs about 0.3 uA at tt in the 100 kHz range,
and the core's output units need the same treatment.

The project row tf_gain_mismatch holds the worst of 30 samples to 1.5 dB at the typical corner.
It is not met and stands in the pending list with its figure from the whole sign-off run.

After the range-step and output DC repairs
------------------------------------------

The repairs of the tail lines (note on the band-pass peak after a range step) and of the sinks
(note on output DC at zero input) added devices, so every later device draws anew. The row read
1.78 dB with 5 of 30 samples above 1.5 dB before them (mean 1.18 dB, σ 0.34 dB) and reads
2.67 dB at sample 29 with 10 above after them (mean 1.42 dB, σ 0.54 dB), both from ``signoff run``
at tt on the schematic. Runs with ``--seed 2`` gave 2.80 dB with 8 above before the sink repair
and 2.16 dB with 6 above after it, and the circuit with the tail-line devices present but
disconnected read the same as with them connected. The repairs therefore did not move the
spread by a measurable amount, and a sixth to a third of the samples exceed 1.5 dB on each draw.
The remedy stays the one above, four times the area of the follower's first mirror and copies and
of the output units at four times their bias. The follower's share alone (about 0.3 uA) exceeds
the 0.23 uA left below the supply limit at tt (idd_100k 5.77 uA).
