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
is not met and stands in the pending list. Meeting it needs the follower's output copies matched
to their sink to about 1.5% σ as well as larger output units with a lead that tracks both ranges.
