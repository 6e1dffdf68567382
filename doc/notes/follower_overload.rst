Mean photocurrent and overload before a range step
==================================================

A photodiode only sources current, so a tone of peak I needs a mean of at least I. At DC every
current into n1 is taken by OTA2's loop unit, whose gm falls by 1 − (I/It)². The benches carry
that mean (30 nA in the 100 kHz range, 3 nA in the 10 kHz range, 30 nA under the 30 nA tone of the
range step), so every row includes its effect. With 3 nA against a 19 nA tail it lowers gm of
OTA2's loop pair by 2.4% and f0 of the 10 kHz range by about 1.2%.

Before the range step, the 30 nA tone on its 30 nA mean reaches 60 nA in the 10 kHz range, far
above OTA2's tail there (about 19 nA) and above the follower's input branch, which carries 2.5/8
of fb (9.4 nA at the typical corner). The 10 kHz range is therefore overloaded before the step
and the band-pass output carries no tone. The pin clamp holds the input within about 0.15 V of
its regulated voltage meanwhile, and the row measures from the step.

An earlier version of this note gave 29 nA as the input that the 10 kHz range accepts. That was
the current of the common-gate branch at the time, while the first mirror behind it carried only
2.5/8 of fb and cut off near 15 nA, so lp stopped following at half the stated input. The input
range is now measured on the whole circuit (see the note on the follower's input range).

No sink removes the mean before n1, because the mean depends on the light and a fixed sink would
only move the error. The mean that each range accepts is therefore a datasheet limit (see the
note on f0 against the mean photocurrent). A sink that follows the mean is left to a mode after
the specification.
