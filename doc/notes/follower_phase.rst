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
its lead zero near 1.3 MHz, the common-gate branch at 5/8 of fb, the first mirror at 2.5/8 of fb,
and the output diode and its four copies are one small device at fb/16. The copies now lag by
3.8° at f0 and 7.6° at 2 f0, and the phase error of the five outputs is 11.7° at tt, 10.9° at
ss_cold and 14.0° at ff_hot (``signoff sim signoff/biquad.toml five --corner CORNER``,
schematic). The all-pass phase at f0, a stretch row, moved from −193.8° to −187.9° at tt.
