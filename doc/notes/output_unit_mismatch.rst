Gain error of the outputs under mismatch
========================================

Bench ``five`` at the typical corner with 30 mismatch samples gave a largest gain error of the
five outputs from 0.70 to 3.81 dB (σ 0.83 dB) against the 1.5 dB of tf_gain, on the schematic
with the NMOS turn-around in the output units. The worst term is ap at f0 in the 10 kHz range,
where ap is the follower's copy less two band-pass units, so every error of a band-pass unit
counts twice there.

The dominant terms were found by repeating the same 30 samples with parts of the circuit drawn
without mismatch (the kit's instance switch mm_ok=0 on a scratch copy of each deck). The table
gives the largest gain error over the 30 samples.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Without mismatch
     - Largest gain error
   * - with the NMOS turn-around
     - nothing
     - 3.81 dB
   * - with the NMOS turn-around
     - output units of both OTAs
     - 2.65 dB
   * - with the NMOS turn-around
     - output units and output pairs
     - 2.63 dB
   * - with the NMOS turn-around
     - follower
     - 2.06 dB
   * - as built now
     - nothing
     - 3.17 dB
   * - as built now
     - follower
     - 2.02 dB
   * - as built now
     - follower and output units
     - 1.67 dB

In the worst samples the follower's copies (zbr, zhp, zap against zl) are the largest term, and
the output units come second. With both held ideal the tails and loop units still leave 1.67 dB,
and the nominal circuit already reads 0.66 dB (ap at 2 f0 in the 100 kHz range, from the output
units' lag of 4.5° there).

Taking the NMOS turn-around out (see the note on output DC at zero input) removed the worst copy,
a 1 um by 4 um NMOS at about 8% σ per mirror, and brought the spread to 0.74 to 3.17 dB (σ 0.67
dB). The PMOS units were left at 1.5 um by 1.5 um. A larger copy matches better only at the cost
of its diode pole, because dob now drives ten copies. Twice the area with a lead capacitor from
n1 to dob (0.46 pF) held the band-pass unit's phase at 2 f0 within 0.8° in the 100 kHz range at
all three corners, but it overcompensated the 10 kHz range (+6.2° at 2 f0) and added 9% to C1,
which would move f0 and Q, so it was dropped. By estimate from the kit's mismatch figures, a PMOS
unit of 2% σ at 10 nA per branch in the 10 kHz range has its diode pole near 5 f0, which no lead
at hand cancels over the corners within the supply limit.

The project row tf_gain_mismatch holds the worst of 30 samples to 1.5 dB at the typical corner. It
is not met and stands in the pending list. The follower's copies are not enough to meet it (see
below), so it also needs larger output units with a lead that tracks both ranges.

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
