f0 of the 10 kHz range sat low
==============================

The first whole-circuit run at the typical corner gave f0 = 96.8 kHz and 9.41 kHz, a range ratio
of 10.28. The 10 kHz range then sat below its centring window (9.70 to 9.92 kHz, Architecture,
Budgets), because the tail ratio of the tree was 10.32 and the core's own f0 ratio for equal
currents is about 0.996 of the tail ratio.

The lo fingers of both tails are widened by 4.8% and the trim finger of the add group is set to
1.24 units, so that the tail ratio is 10.00. The run `signoff sim signoff/biquad.toml five --corner
tt` (schematic) then gave 97.9 kHz and 9.81 kHz, each in the middle of its window.

Q of the 100 kHz range at the fast corner then read 1.151 at its worst mismatch sample, just over
the limit, while the slow corner of the 10 kHz range sat near the lower limit. The damping tail nb1
alone gets a larger trim finger (1.86 units) in the 100 kHz range, which lowers Q there by about
1.5% without moving f0, since f0 no longer depends on gm1. The fast corner's worst sample then
read 1.134 (`signoff sim signoff/biquad.toml ac_hi --corner ff_hot`, schematic).

On the extracted core
---------------------

The drawn wiring puts about 110 fF on n1 and 105 fF on n2 and g2, and C1 and C2 first gave up
exactly that, so that the totals matched the schematic's. The whole circuit then read 96.99 kHz
at tt (``signoff sim signoff/biquad.toml ac_hi --corner tt --samples 0``, extracted), but the
wiring does not follow the capacitor corner. At ss_cold the 10 kHz range read 8.763 kHz extracted
against 8.917 kHz on the schematic (``ac_lo``, no mismatch), and its worst mismatch sample 7.90 kHz
against the 8 kHz limit (``signoff run``, extracted, sample 6).

The tail ratio cannot lift the 10 kHz range alone, since tail_ratio reads 9.943 at ff_hot against
9.9. Both capacitors were made 3.5% smaller, which raised f0 by 3.6% (f0 goes with the inverse of
the capacitors, not their root, when both move). The 100 kHz range's worst sample at ff_hot then
read 118.7 kHz, too close to 120 kHz. At 1.75% smaller (C1 4.70 pF, C2 3.71 pF) the sign-off run
on the extracted core gives 83.20 to 118.44 kHz and 8.256 to 11.48 kHz over the three corners
with 30 samples each, and nominal values of 98.49 kHz and 9.900 kHz at tt. Each change of the
capacitors redraws the mismatch samples, because the extracted devices come out in another order.
