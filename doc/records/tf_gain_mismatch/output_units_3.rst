tf_gain_mismatch, output units, third attempt
=============================================

Change: as the second attempt, with output units of 8.5 um by 2.1 um (18 um2).

Run: ``signoff sim signoff/biquad.toml five --corner tt --samples 30``, schematic.

Result: worst of 30 samples 1.83 dB, 4 of 30 samples above 1.5 dB. The units' lag at f0 rose to
−3.48° and −2.09° in the two ranges, and tf_phase at the typical corner to 16.1°, because the
lag's gain error at 2 f0 grew by more than the matching gained.

Outcome: dropped (note on gain error under mismatch).
