tf_gain_mismatch, follower, second attempt
==========================================

Change: the follower's output diode and its copies at 2.2 um by 2.25 um, twice the width, with
the bias raised to one sink unit, so that the diode's pole stays where it was. About 0.1 uA more
supply.

Run: ``signoff sim signoff/biquad.toml five --corner tt --samples 30``, schematic.

Result: worst of 30 samples 2.56 dB, 10 of 30 samples above 1.5 dB, tf_phase 14.0° at the
typical corner, 0.7° more than without the change. The worst sample moved by 0.04 dB. With the
whole follower held ideal the row still read 2.1 to 2.3 dB, so the row cannot be met from the
follower.

Outcome: dropped (note on gain error under mismatch).
