Tail mismatch spread Q over the window
======================================

After the follower was reworked, Q of the 10 kHz range at the fast corner read 1.160 at its worst
of 30 mismatch samples (limit 1.15), and the same rows at the slow corner sat within 0.01 of the
lower limit. The spread of Q was about 6% (σ) in both ranges. Q follows gm2/gm1, and each gm
follows its tail, which is a copy of a replica tail in the tree. With 2 um by 8 um tail units,
each copy carried about 3% of current error, about 4% per tail line and 6% on the ratio.

Every tail unit, in the core and in the replicas of the tree, is now 4 um by 16 um. The spread of
Q fell to 2.6% to 3.8% (σ) and that of f0 to 1.5% to 2%, and every f0 and Q row holds at all
three corners with 30 samples (``signoff sim signoff/biquad.toml ac_hi`` and ``ac_lo``, each
corner, schematic). The worst samples are Q = 0.892 and 1.103 and f0 = 8.38 and 11.40 kHz in the
10 kHz range, and Q = 0.905 and 1.091 and f0 = 83.9 and 114.7 kHz in the 100 kHz range.
