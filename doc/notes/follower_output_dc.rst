Follower DC error at zero input
===============================

The follower's output diode carries half a sink unit (fb/16) plus iin, and each of its four copies
(zl, zbr, zhp, zap) has a half-unit canceller that takes the bias back out. At zero input every
copy should therefore deliver only what the photodiode's shunt puts on the pin. On the merged
circuit the copies delivered up to 2.5 nA more in the 100 kHz range at the fast hot corner, which
put lp at 3.24 nA, br at 2.44 nA and ap at 2.40 nA against the 1.5 nA of the output DC rows
(bench ``out_dc``, schematic). In the 10 kHz range the copies read −0.23 nA at ss_cold against
0.15 nA.

Cause
-----

The error was split by reading the current of every follower device at the operating point of the
``out_dc`` deck. The diode's bias is the difference between three sink units under the summing node
and 2.5 sink units on the pin, so a current error of the sink units counts five to six times on
the half unit that reaches the copies. Four terms made up the error:

- The input sinks sit at the pin voltage (0.30 to 0.39 V in the 100 kHz range, 0.16 to 0.27 V in
  the 10 kHz range), while the sinks under the summing cascode sat wherever the strong-inversion
  cascode line put them. At ff_hot in the 100 kHz range they sat 160 mV above the input sinks and
  ran 1.4% higher, which alone gave +1.34 nA. At ss_cold in the 10 kHz range they sat 120 mV below
  and ran 3% lower, close to the knee, which gave −0.21 nA.
- The first mirror's diode ran at three times the output diode's current density, so its copy
  sat about 40 mV lower in vds and the error counted five times (+0.39 nA at ff_hot).
- The output copies sit at vdd/2 or at n1, 0.3 to 0.5 V above the diode's vds, and run 0.6% to
  1.6% high (+0.53 nA at ff_hot, 100 kHz range).
- The overload clamp leaked 0.16 nA from the pin at ff_hot in the 10 kHz range, where the
  common-gate device's vgs, which holds the clamp off, fell to 21 mV.

The bias tree's fb in the 10 kHz range was 40.8 nA at ff_hot against 37.1 nA from its six fingers.
The NMOS half of the fb range switch, off with its source on vss, leaked 3.9 nA into the switched
group. fb itself is 23% above its nominal value at that corner in both ranges (the reference and
the tree), which moves every follower current but not the ratios.

Fix
---

- The cascode line of the follower's NMOS sinks is a replica of the regulating amplifier (0.5 um
  by 40 um at fb/8, the amplifier's current density and nearly its width, because narrow lv NMOS
  devices have a lower threshold) under a diode at the cascodes' density. The sinks under the
  summing cascode and under the cancellers' cascodes then work within 10 mV of the pin voltage at
  every corner. The cascodes are 3 um long, and their widths follow the measured current of the
  half units, which the narrow-width effect puts at 0.56 to 0.82 of a unit instead of 0.5.
- The first mirror is 3.5 um by 1.45 um, at the output diode's density at zero input, so the copy
  and the diode sit within 12 mV of each other.
- The common-gate device is 1 um by 1 um, which raises its vgs by about 50 mV at the same area and
  cuts the clamp's leakage to 0.09 nA at ff_hot in the 10 kHz range.
- The fb range switch of the bias tree is the PMOS alone. fb sits at least 0.6 V below vdd, so the
  PMOS passes the 100 kHz range's current at ss_cold, and fb in that range is unchanged at every
  corner. fb in the 10 kHz range is now 36.9 nA at ff_hot.

Results
-------

Bench ``out_dc`` on the schematic, ``signoff sim signoff/biquad.toml out_dc --corner CORNER``. zl
is the follower's loop copy less the pin current (``zl_hi_na``, ``zl_lo_na``). The direct copies
zbr, zhp and zap carry the same error within 0.12 nA.

.. list-table::
   :header-rows: 1

   * - Corner
     - zl, 100 kHz range, before and after
     - zl, 10 kHz range, before and after
   * - tt
     - 0.91 nA, 0.20 nA
     - −0.08 nA, 0.01 nA
   * - ss_cold
     - −0.11 nA, −0.02 nA
     - −0.23 nA, −0.01 nA
   * - ff_hot
     - 2.60 nA, 0.55 nA
     - 0.12 nA, 0.00 nA

What is left in the 100 kHz range is the copies' drain voltage, 0.9% at tt and 1.6% at ff_hot of
the diode's bias. A low-voltage cascode on the diode and its copies would remove it, but at ff_hot
in the 10 kHz range the diode's vsg is 0.17 V, too little for a diode and a cascode both in
saturation, so it was not built.

The output DC rows that are still missed now come from the core. lp reads −1.41 nA at tt and
−1.99 nA at ss_cold in the 100 kHz range with zl at 0.20 nA and −0.02 nA, so about −1.6 nA and
−2.0 nA are the core's own (bp reads −0.82 nA and −0.86 nA there). Before the repair the
follower's positive error hid part of this at tt. The fast hot corner in the 10 kHz range keeps
the loop units' diode-drain error of the note on output DC at zero input (bp 0.53 nA, lp 1.49 nA
with zl at 0.00 nA). The project rows follower_dc_100k and follower_dc_10k hold zl to half of the
output rows' limits at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - lp, bp, hp, br, ap, 100 kHz range
     - lp, bp, hp, br, ap, 10 kHz range
   * - tt
     - −1.41, −0.82, −0.02, −0.62, −1.44 nA
     - −0.11, −0.06, −0.00, −0.06, −0.11 nA
   * - ss_cold
     - −1.99, −0.86, 0.57, −0.82, −1.69 nA
     - −0.19, −0.07, 0.07, −0.08, −0.15 nA
   * - ff_hot
     - 1.22, −0.04, −1.55, 0.40, 0.36 nA
     - 1.49, 0.53, −0.91, 0.48, 1.00 nA

Before the repair the same rows read, at ff_hot, lp 3.24, br 2.44 and ap 2.40 nA in the 100 kHz
range. At ff_hot with vdd at 1.08 V (``--at vdd=1.08``) zl reads 0.31 nA and −0.05 nA.

In the 10 kHz range at ff_hot the pin sits at 0.14 V in the block bench, and the sinks and the
two diodes of the cascode line run with vds below the model's vdsat (the ``docf`` bench's
``sat_lo_mv`` reads −61 mV, from the cascode line's diode). The diodes only set a voltage. The
sinks sit within 10 mV of each other, where their errors cancel, as the input sinks did before
(−8 to −11 mV in the first landing).
