Tail replica could not hold the tail drain
==========================================

A tail unit (tu) wired as a diode under its cascode (tc), as in a plain cascoded mirror, cannot
serve as the tail replica. In weak inversion the gate-source voltage of tu is below the 0.2 V that
its drain must sit at for tc to stay saturated, so the diode pulls the tu drain down with it and
the copies in the core run at a different drain voltage from the replica.

The replica in dido_bias now drives the tu gate from the tc drain through an NMOS source
follower (xsf1, xsf2), with 0.1 pF across the follower to keep the loop close to a single pole.
The replica's tu drain then sits where the core's does (185 mV and 163 mV in the two ranges at
the typical corner, from the bias block bench).

The OTA block bench has no bias tree and holds its tail gates with a clamped ideal amplifier
for the same reason.
