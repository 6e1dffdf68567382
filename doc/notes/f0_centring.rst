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
