Loop units without an NMOS turn-around
======================================

The plan passed each loop unit through a PMOS mirror and an NMOS turn-around. In the 10 kHz range
a weak-inversion NMOS diode at 19 nA sits below the source voltage that the NMOS cascode (ncu)
needs, so the turn-around left its cascode in the linear region.

The loop units of dido_ota1 and dido_ota2 now copy the PMOS diode of each pair twice into the
output node against an NMOS sink that matches the tail (the tail cell reused as a sink), so no
NMOS turn-around remains on the three units that set f0 and Q. The output units were later built
the same way (see the note on output DC at zero input).
