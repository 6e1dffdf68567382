Follower input range
====================

The follower's input sinks pull a fixed share of fb from the pin, and the common-gate device
carries that share less iin. Once iin reaches the share, the common-gate branch runs out and the
follower stops following.

In the first landing the branch carried 5/8 of fb, but 2.5 sink units were mirrored back into
the turn node, so the first mirror carried only 2.5/8 of fb less iin. The mirror cut off first,
at about 15 nA in the 10 kHz range and 104 nA in the 100 kHz range, while the pin still looked
regulated and the block bench showed nothing wrong. The note on the mean photocurrent gave twice
the real figure for the 10 kHz range.

The follower now has no bypass into the turn node. The input sinks take 2.5/8 of fb and the first
mirror carries the whole branch, so both run out at the same input and the pin then leaves
regulation, where the overload clamp takes over. The share stays at 2.5/8 because OTA2's loop
unit must absorb every DC current into n1 from its tail (about 19 nA in the 10 kHz range and ten
times that in the 100 kHz range). A follower that could pass more would only push the core into
saturation, which triples its recovery (see the note on the pin clamp). The 10 kHz range's bias
fb is 30 nA (six fingers), so the branch stays below OTA2's tail at the fast hot corner, where
the tree's fb in that range is 23% above its nominal value (36.9 nA in bench ``out_dc``). It was
35% above before the range switch lost its leaking NMOS (see the note on the follower's DC error
at zero input).

The ``input_range`` bench sweeps the DC input (mean plus peak) on the whole circuit and prints
the largest input that lp follows within 1% of its line through zero and the rows' mean, and the
input at which the pin has risen by 20 mV (the follower's own limit). Figures on the schematic,
``signoff sim signoff/biquad.toml input_range --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Corner
     - lp within 1%, 100 kHz range
     - pin 20 mV up, 100 kHz range
     - lp within 1%, 10 kHz range
     - pin 20 mV up, 10 kHz range
   * - tt
     - 101.6 nA
     - 114.1 nA
     - 9.63 nA
     - 12.0 nA
   * - ss_cold
     - 88.3 nA
     - 91.7 nA
     - 8.12 nA
     - 9.13 nA
   * - ff_hot
     - 123.4 nA
     - 168.5 nA
     - 9.44 nA
     - 19.4 nA

The pin figure lies close to the follower's limit at tt and ss_cold. At ff_hot the clamp takes over
before the pin has risen by 20 mV, so that figure lies above the limit there. In the 100 kHz
range the core's output binds at tt and ff_hot, where lp leaves its line before the pin moves,
and the follower binds at ss_cold. The ff_hot figure of the 100 kHz range
was 87.7 nA before the repair of the follower's DC error, which had put 2.6 nA on the line
through zero. In the 10 kHz range the follower binds. The
rows input_range_100k and input_range_10k hold these figures at or above the inputs that the
rows of each range apply (60 nA and 6 nA at the peak).
