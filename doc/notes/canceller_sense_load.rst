Load of the canceller's sense copy on the follower
==================================================

The canceller senses the follower's output diode through one more copy of it. A full-size copy
added about a sixth to the diode node's gate capacitance, and the all-pass phase at f0 in the
100 kHz range moved from -189.60 to -190.01 degrees at tt with acl low (bench ac_hi, extracted
core), past the stretch row's -190 degrees. The copy is now half the diode's width, its scaling
diode has 50 units against the reference diode's 100, and the phase reads -189.81 degrees. The
half-width copy runs about 10% above half, which the pedestal's size takes up.
