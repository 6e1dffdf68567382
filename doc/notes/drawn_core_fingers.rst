Fingers of the drawn core
=========================

The first drawing of the core split every device that needed a common centroid (tail units,
input pairs, sinks' drain devices, output and loop mirrors) into two separate PCells of half
the width, while the schematic kept one device of the whole width. LVS matched, because netgen
merges parallel devices, but the extracted core's band-pass f0 at the core bench fell from
97.5 kHz (schematic) to 79.9 kHz (extracted), both at tt in the 100 kHz range.

The kit's lv NMOS model carries a strong narrow-width effect in weak inversion. At the same gate
voltage a 2 um by 16 um device carries 12% less current per width than a 4 um one, and a 5 um
by 1 um device 22% less than a 10 um one. The halved tail units therefore ran 15 to 18% below
the bias tree's replica, which was still one 4 um device, and gm and f0 fell with them.

The schematic now states the fingers that the layout draws (``ng``): tail units with two 2 um
fingers, input pairs with two 5 um fingers, the sinks' drain devices with four 5 um fingers at
the pair's density, and the output mirrors' PMOS with two fingers. The bias tree's tail replicas,
the pco replica stack and the block benches' tail references take the same two fingers, so the
tails follow their reference again. The loop mirrors stay whole and reach their common centroid
as a copy, the diode and the second copy in a row. ngspice gives a device with ``ng=2`` exactly
the current of two separate devices of half the width.

The pc replica's tail unit (0.5 um wide) was sized against a 4 um replica. With 2 um fingers
the line nb2 sits higher and the narrow device carried 13% more, so pc fell by 13 mV at ff_hot.
The loop copies' vds then exceeded their diodes' by up to 14 mV and the 10 kHz range's output
DC reached 0.51 nA on lp at ff_hot against 0.15 nA (bench out_dc, schematic). At 20 um long
instead of 16 um the device carries what it did before. pc returns to 1.056 V at ff_hot, lp to
0.085 nA, and the least cascode margin at ss_cold in the 100 kHz range is 19.7 mV (out_dc,
schematic, no mismatch).

The drawn wiring adds about 110 fF on n1 and 105 fF on n2 and g2 together (extracted, against
10 fF each of estimated wire load before). C1 and C2 give up the same amounts, so that the
extracted core bench reads 97.4 kHz and Q 0.994 at tt.
