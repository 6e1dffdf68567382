Follower lag took the phase error past its limit
================================================

With the first follower, the largest phase error of the five outputs against their transfer
functions was 22.4° at the typical corner (limit 20°), at the all-pass output at 2 f0 in the
100 kHz range. Of that, about 16° was the follower, whose copies lagged iin by 8.5° at 100 kHz
and 15.8° at 200 kHz. Three poles near 2 to 3 MHz (input, first mirror, output diode) added up
to about 0.2 us of delay, because the mirrors used 20 um² devices at fb/2. The lead network of
the regulating amplifier also put a pole-zero doublet near 75 kHz, which added lag and 2% of gain
peaking between 100 and 200 kHz.

The follower was reworked (see the block page). The regulating amplifier runs at about 1 uA with
its lead zero near 1.3 MHz, and the output diode and its four copies are one small device at
fb/16, so their pole stays near 2.7 MHz in the 100 kHz range. The common-gate branch and the first
mirror carry 2.5/8 of fb (see the note on the follower's input range). The copies lag iin by
about 4° at f0 and 8° at 2 f0 (bench ``docf``, tt, schematic), and the phase error of the five
outputs is met at every corner (row tf_phase, with its figures in the design review).
