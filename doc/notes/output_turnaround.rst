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
the follower's DC error at zero input), and the pending list gives each output row that is still
missed its figure.
