Band-pass peak after a range step
=================================

When rng stepped from the 10 kHz range to the 100 kHz range with a 30 nA, 100 kHz tone applied, bp
reached 280 nA for about 1 us, ten times its steady 28.9 nA, and the supply current reached 11.1
uA (bench ``step``, typical corner, schematic). After a step down, bp stays at 30 nA.

The tail lines move first. The source current into each tail replica of the bias tree steps by
ten, the replica's drain (nb1_drain, nb2_drain) runs up to the supply within 10 ns, and the NMOS
follower then drives nb1 and nb2 up at its full current. The tail gate lines pass their final
value (0.22 V) within 0.4 us and overshoot it by about 50 mV, because the replica drain stays at
the supply until the tails are well above their final current. For about 1 us every tail and every
tail-matched sink runs at several times its final current. The sinks on n1 and n2 follow the tail
line at once, while the PMOS copies against them follow only as fast as their diodes, which are
still at the current of the 10 kHz range, so n1 falls by 50 mV and n2 by 90 mV. bp is the output
pair's copy of v1, so it follows n1.

Runs on scratch copies of the deck located the cause. Holding nbc on a smooth ramp left the peak at
290 nA, so the 0.36 V kick that nbc takes from its switched generator is not the cause. Driving nb1
and nb2 on a smooth ramp to their final value, without the overshoot, brought the peak down to
about 100 nA. A larger capacitor across the replica follower (0.2 pF) or three times the
follower's bias current gave only 260 nA.

A PMOS clamp on each replica drain (drain on vss, gate on vcm) was also tried. It is off at the
replica's working point (0.48 V and 0.59 V in the two ranges at the typical corner), held the drain
near 1.0 V after a step up, cut the nb1 overshoot from 46 mV to 19 mV and moved the tail currents
by 0.02% or less at the three corners. It brought the peak of bp to 161 nA and the supply current
peak to 7.4 uA, and the tails settled in 6.0 us instead of 7.8 us. One sample of 30 of bench
``five`` at the slow corner then found no operating point (gmin stepping, source stepping and the
transient start all failed), and the same sample converged with the clamp's gate tied to vdd. vcm rises slowly at power-up
behind its 3 pF bypass, and the clamp holds the replica drains down until it does, so the clamp
was taken out again until a start-up bench covers it.

The project rows step_peak_up and step_peak_down hold both peaks to 60 nA, twice the 100 kHz
range's full scale. step_peak_up is not met and stands in the pending list. Beyond the tail
overshoot, the loop units' sinks run ahead of their copies while the tail current rises tenfold, so
a tail line that rises at the pace of the slowest diode is also needed.

After the follower's repairs were merged, the peak read 190 nA at tt with the supply current at
10.9 uA (bench ``step``, schematic). With the output units and the replica cascode lines of the
second round it reads 170 nA and 11.0 uA. Those changes were not aimed at the peak, and which of
them lowered it was not separated.

One more small change was tried on a scratch copy: a capacitor from each replica drain
(nb1_drain, nb2_drain) to vss, so that the drain rises more slowly after the step. 0.3 pF gave a
peak of 145 nA (supply peak 9.8 uA) and 1 pF gave 97 nA (8.0 uA), but with 1 pF the tails took
23.3 us to settle after a step up and 37.1 us after a step down (bench ``bias``, tt) instead of
8.0 us and 18.8 us, which eats into the range settling rows. Neither reaches 60 nA, so the
capacitors were not kept, and the row stays in the pending list.
