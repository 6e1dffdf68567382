Range steps disturbed the bank gate
===================================

Switching a group of mirror fingers on or off moves its channel charge onto the shared gate line
of the bank. The first cut of the bias tree took tens of microseconds to recover from that
charge after a range step, which the 50 us range-step row cannot afford.

Every switched group in dido_bias now has a charge dummy of the same gate area that is switched
the other way, the cascodes sit on gate lines of their own, and vcm comes from its own mirror so
that it does not move with the range (0.08 mV step at the typical corner). The dummy area factors
(1.0 for PMOS, 0.85 for NMOS) were set for the least residual step at the typical corner. The
tails settle in 2.5 us after a step up and 4.8 us after a step down (bias block bench, typical).
