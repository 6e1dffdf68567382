Band-pass peak after a range step
=================================

When rng steps from the 10 kHz range to the 100 kHz range with a 30 nA, 100 kHz tone applied, bp
reaches 280 nA for about 1 us, ten times its steady 28.9 nA, and the supply current reaches 11.1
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

Two runs on scratch copies of the deck located the cause. Holding nbc on a smooth ramp left the
peak at 290 nA, so the 0.36 V kick that nbc takes from its switched generator is not the cause.
Driving nb1 and nb2 on a smooth ramp to their final value, without the overshoot, brought the peak
down to about 100 nA. Doubling the capacitor across the replica follower (0.2 pF) only brought the
peak to 260 nA, and slows the 10 kHz range, so it was not kept. No small change was found. A
tail replica that cannot overshoot (a replica drain clamped near its working point, or a follower
with a limited pull-up) is the next step.

The project rows step_peak_up and step_peak_down hold both peaks to 60 nA, twice the 100 kHz
range's full scale. step_peak_up is not met and stands in the pending list.
