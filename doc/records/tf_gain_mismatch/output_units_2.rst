tf_gain_mismatch, output units, second attempt
==============================================

Change: OTA1's output pair at twice the damping tail (two tail cells and two devices a side),
one 6 um by 1.5 um copy per tail for each output (W/L 4, weak inversion in both ranges), and
OTA2's output units at 3 um by 1.5 um. The supply rose by one tail, 0.195 uA in the 100 kHz range.

Run: ``signoff sim signoff/biquad.toml five --corner tt --samples 30``, schematic.

Result: worst of 30 samples 1.76 dB (sample 22, ap at f0 in the 10 kHz range), standard
deviation 0.34 dB, 5 of 30 samples above 1.5 dB. With the follower held ideal 1.64 dB, and with
the output units also held ideal 0.91 dB. OTA1's output phase at f0 is −1.96° and −1.22° in the
two ranges (bench ota).

Outcome: kept, row still missed. Halving the output units' error again at the same pole costs
four times their current, beyond the supply left below the specification's 6 uA (note on gain
error under mismatch).
