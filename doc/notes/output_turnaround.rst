Output units carried DC at zero input
=====================================

The output pairs of both OTAs passed half of each output through an NMOS turn-around, a 1 um by
4 um diode under an ncu cascode with its copies. The lv NMOS has so low a threshold that this
diode's gate-source voltage (0.23 V at 100 nA and 0.15 V at 10 nA at the typical corner) cannot
hold both its own drain and its cascode in saturation. The cascode of the diode sat at 59 mV and
18 mV against a vdsat of 110 mV, so the diode ran at a lower drain voltage than its copies and the
copies gave about 1% more current. At zero input bp read -1.48 nA in the 100 kHz range at the
typical corner (bench ``out_dc``, schematic). The gate-source voltage falls to 0.07 V at 10 nA at
the fast corner and 70 °C, so no choice of the nc line or of the diode's size can saturate this
branch in the 10 kHz range.

Each output unit now works like the loop units. It copies the PMOS diode of its output pair twice
into the pin against a sink built like the tail (the tail cell on nb1 or nb2 with nbc), so the
core has no NMOS cascode left on a mirror. Its gain is set by the PMOS copies alone, and the sink
carries DC only. The nc line of the bias tree had no load left, so its generator was taken out.
The core's nc port now carries the output units' cascode line pco (see below).

The supply current at the typical corner in the 100 kHz range rose from 5.38 uA to 5.73 uA (bench
``idd``, schematic). Each of the seven output units now carries its whole tail current from vdd
to vss instead of half of it, which adds 0.68 uA, and the turn-around branches (0.29 uA) and the
nc generator (about 0.05 uA) are gone.

Results
-------

The figures below come from bench ``out_dc`` on the schematic. Cascode margin is the least
vds - vdsat over the cascodes of every copy, sink and tail in the core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cascode margin, 100 kHz and 10 kHz range
     - bp at zero input, 100 kHz and 10 kHz range
   * - tt
     - 149 mV, 238 mV
     - -0.82 nA, -0.06 nA
   * - ss_cold
     - 148 mV, 176 mV
     - -0.86 nA, -0.07 nA
   * - ff_hot
     - 135 mV, 227 mV
     - -0.04 nA, +0.53 nA
   * - ff_hot at 1.08 V
     - 129 mV, 213 mV
     - +0.19 nA, +0.53 nA

Diodes without a cascode
------------------------

The cascodes of the diode branches then limited the output DC in the 10 kHz range. The loop
units' diodes are 18 um by 2 um at 10 nA, and their gate-source voltage (0.11 V at the fast
corner and 70 °C) is too small to hold a cascode in saturation above a diode whose drain must
sit where its copies' drains sit. Those cascodes ran at up to −128 mV of margin, the diodes'
drains sat up to 108 mV below their copies', the loop copies ran 1.7% to 2.7% high, and the
integrating unit's offset moved v1. At ff_hot bp read 0.53 nA and hp −0.91 nA in the 10 kHz
range against ±0.15 nA (rows dc_bp_10k and dc_hp_10k).

No diode of the core has a cascode now. A diode's drain sits at its own vsg, and the copies'
cascode gate line is a replica of that diode under a replica of the copies' cascode, so the
copies' drains follow that vsg in both ranges and at every corner. Two such lines come from
dido_bias, each on an eighth of a tail current taken from the tail line. pc follows the loop
diodes and pco the output diodes. pco reaches the core on its nc port. The old pc generator on
the fb gate line was taken out. The two lines draw 24 nA each in the 100 kHz range and 2.4 nA
each in the 10 kHz range, against the 50 nA and 20 nA of the old generator.

The replica devices at an eighth of a tail are narrow (0.25 um to 1 um), and their narrow-width
shift left the copies' drains 17 to 46 mV below their diodes'. The replica diodes are therefore
drawn with less W/L than the density of the core's diodes. Their sizes were set for the least
output DC over the three corners.

Attempts on rows dc_bp_10k and dc_hp_10k, bench ``out_dc`` on the schematic:

1. Loop diodes without a cascode under the pc replica, output diodes still cascoded on the old
   generator. At ff_hot bp read −0.11 nA and hp +0.40 nA in the 10 kHz range, and the output
   diodes' cascodes now sat at −115 mV (their W/L 4 gives less vsg than the former W/L 1 unit).
   Not enough for hp.
2. Output diodes also without a cascode, under pco, with the replica devices at the core's
   densities. The copies' drains sat 17 to 46 mV below their diodes'. At ff_hot bp read
   −0.27 nA in the 10 kHz range, and at ss_cold −1.55 nA in the 100 kHz range. Dropped.
3. As 2, with the replica diodes narrowed against the narrow-width shift, and the loop copies'
   cascodes at 4 um (1 um in the replica) for more headroom at ss_cold. At ff_hot in the 10 kHz
   range a loop replica diode of 3 um and 4 um by 2 um gave bp +0.12 and −0.015 nA and hp −0.31
   and −0.055 nA (2 um, with the replica cascode still at 0.5 um, gave +0.20 and −0.46 nA). The
   4 um replica was kept.

Figures of bench ``out_dc`` on the schematic after attempt 3, with the first round's in
parentheses:

.. list-table::
   :header-rows: 1

   * - Corner
     - bp, 100 kHz and 10 kHz range
     - hp, 100 kHz and 10 kHz range
     - Cascode margin, 100 kHz and 10 kHz range
   * - tt
     - −1.02 (−0.82) nA, −0.090 (−0.059) nA
     - +0.28 (−0.01) nA, +0.033 (−0.003) nA
     - 149 mV, 239 mV
   * - ss_cold
     - −1.26 (−0.86) nA, −0.100 (−0.070) nA
     - +0.62 (+0.57) nA, +0.081 (+0.071) nA
     - 28 mV, 104 mV
   * - ff_hot
     - −0.63 (−0.04) nA, −0.015 (+0.53) nA
     - −0.07 (−1.53) nA, −0.055 (−0.91) nA
     - 136 mV, 228 mV

The cascode margin at ss_cold in the 100 kHz range (28 mV, 148 mV before) belongs to the loop
copies' cascodes, whose drains now sit at the loop diodes' vsg rather than lower. The replicas
still leave the copies' drains up to 44 mV below their diodes' at ss_cold and up to 18 mV above
them at ff_hot, because the narrow-width shift itself moves with the corner. At ss_cold in the
100 kHz range that moves lp by −0.75 nA against the first round (−2.83 nA against −2.08 nA), and
br and ap with it. Replicas at a larger share of the tail would track better, at 24 nA each in
the 100 kHz range for every doubling.

Remaining DC
------------

The outputs that carry a direct term of the follower (lp through zl, and br, hp and ap) showed
DC at zero input, up to 3.9 nA in the 100 kHz range and 1.9 nA in the 10 kHz range on lp at the
fast corner. The bench prints the follower's own error on zl (``zl_hi_na``, ``zl_lo_na``), which
was 3.3 nA of it in the 100 kHz range there. That part has since been repaired (see the note on
the follower's DC error at zero input). The rest came from the core and is repaired below.

lp and ap at the slow corner
----------------------------

lp and ap still read −2.74 nA and −2.49 nA in the 100 kHz range and −0.25 nA and −0.21 nA in
the 10 kHz range at ss_cold, and −1.87 nA and −1.84 nA in the 100 kHz range at tt (bench
``out_dc``, schematic). The follower's zl error was −0.02 nA of it at ss_cold.

At DC the integrating unit must deliver nothing into n2, so its own error sets the offset of n1
through OTA1's pairs. n1 then balances zl, the damping unit and OTA2's loop unit, and lp is OTA2's
output unit. The error of lp is therefore the error of the OTA2 output unit against its loop
unit, plus the damping unit's current, plus zl. Because the damping unit copies the pair's other
diode, the n1 offset set by the integrating unit adds to the damping unit's own error instead of
cancelling it, and OTA2's output and loop units add in the same way. ap carries the bp unit's
error twice.

The current of every copy, diode, sink and tail at the operating point of the ``out_dc`` deck
gave two terms. Each sink (a tail cell at n1, n2 or a pin) ran above the tail under its pair,
because the pair's source sits 0.1 to 0.2 V below n1 and the pins at tt and ss_cold and the
tail cell's output conductance passed that on. At ss_cold in the 100 kHz range the sinks at n1 and n2 ran 0.55 nA
(0.31%) high with their tu drains 7 mV above the tails', and those at the pins 0.31 nA high. The
copies ran low, because pc and pco left their vds below their diodes'.

.. list-table:: lp before the repair, bench ``out_dc``, schematic
   :header-rows: 1

   * - Corner and range
     - Sinks against tails
     - Copies against diodes
     - zl
     - lp
   * - tt, 100 kHz
     - −1.65 nA
     - −0.37 nA
     - +0.20 nA
     - −1.87 nA
   * - ss_cold, 100 kHz
     - −2.00 nA
     - −0.72 nA
     - −0.02 nA
     - −2.74 nA
   * - ff_hot, 100 kHz
     - −1.10 nA
     - +0.12 nA
     - +0.57 nA
     - −0.55 nA
   * - tt, 10 kHz
     - −0.107 nA
     - −0.055 nA
     - +0.007 nA
     - −0.186 nA
   * - ss_cold, 10 kHz
     - −0.159 nA
     - −0.066 nA
     - −0.015 nA
     - −0.251 nA
   * - ff_hot, 10 kHz
     - −0.023 nA
     - +0.014 nA
     - +0.029 nA
     - +0.011 nA

At ss_cold in the 100 kHz range the OTA2 output unit against its loop unit gave −1.19 nA
(sinks −0.87 nA, copies −0.33 nA). The damping unit gave −1.54 nA, of which −0.57 nA was its own
sink, −0.20 nA its own copies and −0.77 nA the pair offset set by the integrating unit (sink
+0.55 nA, copies −0.19 nA).

Each sink is now a tail cell under a device (msd, 20 um by 1 um) at the density of the pair's
devices at a whole tail, so that the cell's drain sits a pair's vgs below msd's gate. The sinks on
the pins and on n1 have msd's gate on vcm, and the sink on n2 has it on its own drain, which sits
at vcm. The sinks then run within 0.04 nA of their tails at ss_cold in the 100 kHz range. Where
that vgs, or the pin's height above the pair's source, is below about 0.1 V, msd runs below its
vdsat and moves the cell's drain only part of the way. This is the case in the 10 kHz range at
tt, at the pins in the 10 kHz range at ss_cold and at n1 and n2 at ff_hot. The tail cell's own
cascode keeps at least 130 mV of margin at every corner.

msd's gates couple n1 onto vcm, which then moves by 1.5% of n1 at f0 in the 100 kHz range at tt
against 0.9% before, and msd loads n1 and n2. With every sink's gate on vcm and C1 and C2
unchanged, f0 fell by 1.2% and Q rose by 0.9% and 1.6% at tt in the 100 kHz and 10 kHz ranges. C1
is now 4.88 pF and C2 3.87 pF, and at tt f0 reads 96.94 kHz and 9.741 kHz against 97.05 kHz and
9.723 kHz before, and Q 1.009 and 1.013 against 1.008 and 1.010 (benches ``ac_hi`` and ``ac_lo``
without samples, schematic).

The pco line now runs at a quarter of a tail through four tu of the core in series, and its
diode and cascode are drawn at a quarter above the output units' density against the
narrow-width shift of the replica devices. The output copies' vds sit within 9 mV of their
diodes' at all three corners. pc keeps its narrow replica. Its offset leaves the loop copies'
vds 20 to 44 mV below their diodes' at tt and ss_cold, but a pc that tracks exactly put the
loop copies' cascodes at −11 mV of margin at ss_cold in the 100 kHz range (row
cascode_margin_100k). The pco line draws 30 nA more in the 100 kHz range, and idd_100k at tt rose
from 5.742 uA to 5.772 uA (bench ``idd``, schematic).

Attempts on rows dc_lp_100k, dc_ap_100k, dc_lp_10k and dc_ap_10k, bench ``out_dc`` on the
schematic:

1. Longer tail cascode (tc) in every tail cell of both OTAs, 8 um by 4 um. The lv tc's output
   conductance hardly falls with length (0.17 uS against 0.24 uS), so a sink at n1 still ran
   0.39 nA high at ss_cold, and the longer tc's lower threshold put the tu drains 63 mV higher,
   which raised every tail by 2.8% against the bias tree's tail replica. lp read −2.20 nA in the
   100 kHz range at ss_cold. A 1 um by 4 um tc, which keeps the tails within 1.5%, gave −2.07 nA.
   Dropped.
2. msd under every sink, with its gate on vcm. lp and ap read −0.92 and −0.89 nA in the 100 kHz
   range and −0.106 and −0.094 nA in the 10 kHz range at ss_cold, −0.30 and −0.24 nA, −0.081 and
   −0.069 nA at tt, and +0.61 and +0.68 nA, +0.069 and +0.015 nA at ff_hot. At tt f0 fell by 1.2%
   and 0.95% and Q rose by 0.85% and 1.6% in the 100 kHz and 10 kHz ranges (benches ``ac_hi``
   and ``ac_lo`` without samples). msd's gate on its own drain on n1 and n2 brought Q back within
   0.3%, but the operating point of one mismatch sample of ``ac_hi`` at ss_cold then failed. The
   sinks on n1 went back to a gate on vcm, the sink on n2 kept its own drain, and C1 and C2 were
   set for f0 and Q as above. The output DC moved by less than 0.003 nA. Kept.
3. pc and pco on tu of the core's width. A single 4 um by 128 um tu carried 2.15 times its
   eighth of a tail at ss_cold, because the long lv NMOS has a lower threshold, and lp read
   +0.80 nA in the 10 kHz range at ff_hot. Eight tu in series carried 0.96 of an eighth, and
   with the replica diodes and cascodes at the core's densities the copies' vds sat 7 to
   29 mV below their diodes', so that at ff_hot in the 10 kHz range, where the loop copies' vds is
   near 4 kT/q, lp read −1.05 nA. Diodes and cascodes a quarter denser than the core's put ap at
   −0.24 nA in the 10 kHz range at ff_hot, with pco's 0.4 um cascode still narrow. pco at a
   quarter of a tail on four tu in series and pc at 0.7 um for its cascode met every output row
   at all three corners (lp −0.08 nA and ap −0.02 nA at ss_cold in the 100 kHz range), but the
   loop copies' cascodes then had −11 mV of margin at ss_cold in the 100 kHz range. Dropped.
4. pco alone as in attempt 3, at a quarter of a tail. With the diode and cascode at exactly the
   core's density, hp and ap read −0.134 and −0.147 nA in the 10 kHz range at ff_hot, at the
   edge of the 0.15 nA limit. With both a quarter denser every output row is met at all three
   corners (figures below). Kept.

Figures of bench ``out_dc`` on the schematic with every change in place:

.. list-table::
   :header-rows: 1

   * - Corner
     - lp, bp, hp, br, ap, 100 kHz range
     - lp, bp, hp, br, ap, 10 kHz range
     - Cascode margin, 100 kHz and 10 kHz range
   * - tt
     - −0.25, −0.17, +0.41, +0.03, −0.14 nA
     - −0.076, −0.032, +0.049, −0.028, −0.060 nA
     - 149 mV, 239 mV
   * - ss_cold
     - −0.70, −0.23, +0.60, −0.19, −0.43 nA
     - −0.091, −0.028, +0.053, −0.038, −0.066 nA
     - 28 mV, 103 mV
   * - ff_hot
     - +0.37, −0.13, +0.11, +0.31, +0.18 nA
     - +0.033, −0.006, −0.054, −0.054, −0.059 nA
     - 131 mV, 211 mV

At ss_cold in the 100 kHz range the copies still give −0.50 nA of lp's −0.70 nA, almost all of it
from the loop units under pc.
