Mean photocurrent and overload before a range step
==================================================

A photodiode only sources current, so a tone of peak I needs a mean of at least I. At DC every
current into n1 is taken by OTA2's loop unit, whose gm falls by 1 − (I/It)². The benches carry
that mean (30 nA in the 100 kHz range, 3 nA in the 10 kHz range, 30 nA under the 30 nA tone of the
range step), so every row includes its effect. With 3 nA against a 19 nA tail it lowers gm of
OTA2's loop pair by 2.4% and f0 of the 10 kHz range by about 1.2%.

Before the range step, the 30 nA tone on its 30 nA mean reaches 60 nA, while the follower's
common-gate branch runs at 29 nA in the 10 kHz range and OTA2's tail at 19 nA. The 10 kHz range
is therefore overloaded before the step and the band-pass output carries no tone. The row
measures from the step, and the circuit recovers in 33.6 us at tt and 41.8 us at ss_cold
(limit 50 us).

No sink removes the mean before n1, because the mean depends on the light and a fixed sink would
only move the error. The mean that the 10 kHz range accepts is therefore a datasheet limit, and a
sink that follows the mean stands in the pending list.
