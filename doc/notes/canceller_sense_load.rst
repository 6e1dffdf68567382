Load of the canceller's sense copy on the follower
==================================================

The canceller senses the follower's output diode through one more copy of it, which adds about a
sixth to the diode node's gate capacitance. With acl low the all-pass phase at f0 in the 100 kHz
range moved from −189.60° to −190.01° at tt (bench ac_hi, extracted core), past the stretch row's
−190°.

A copy at half the diode's width brought the phase back to −189.81°, but its ratio was not exact.
It ran about 10% above half in the 100 kHz range and more in the 10 kHz range, where the
servo then held the loop's mean about 1 nA below the row mean of 3 nA, and f0 at the row mean
read 1.2% higher with acl high than with acl low. The copy is the diode's own size again, so the
follower's half units cancel exactly on the integrator. The stretch row ap_phase_f0 reads
−190.1°, −189.3° and −191.3° at tt, ss_cold and ff_hot in the sign-off run of 2026-12-25, and
tf_phase 14.7°, 13.4° and 16.7° against 20°.
