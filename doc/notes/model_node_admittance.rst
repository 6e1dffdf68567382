Model f0 above the transistors
==============================

The first model read band-pass f0 above the whole circuit at every corner: by 0.76% and 1.54% at
tt in the 100 kHz and 10 kHz ranges, and by up to 1.89% at ss_cold (bench model, extracted core).
The row allows 3%, but the two causes were systematic and both are now in the model.

The photodiode's 1 GOhm shunt adds about 0.9 nA to the mean that reaches n1. In the 10 kHz range
that is a third of the deck's 3 nA mean, and OTA2's loop unit, which absorbs the whole mean, loses
gm with its square. The block bench now prints each node's current at balance, and the model
takes what exceeds the follower's copy of the mean as an offset current on that node and pin.
With it the 10 kHz range moved from 1.54% to 0.67% at tt. The same offsets let the model follow
a unit that is off balance at DC, as in the OTA1 half-copy fault (model 86.1 kHz against the
circuit's 86.8 kHz at tt, 100 kHz range).

The lead capacitors end on the loop units' diode nodes, so the conductance of n2 rises steeply
through the band: 3 nS at f0/10, 71 nS at f0 and 1.7 uS at 10 f0 in the 100 kHz range at tt.
A model with the admittance of each node frozen at its value at f0 damps the upper -3 dB point
too little, and f0 (the geometric mean of the two points) reads high. A closed-loop solution of
the block bench's own admittances at 40 points a decade gave 99.63 kHz. The same with n2 frozen
gave 100.71 kHz, and with n2 fitted by a conductance, a capacitance and one series RC branch it
gave 99.39 kHz. Each node now carries such a branch, fitted to its admittance at f0/10, f0 and
10 f0. The model then agrees with the transistors within 0.21%, 0.21% and 0.38% at tt, ss_cold
and ff_hot (worst of both ranges, bench model).
