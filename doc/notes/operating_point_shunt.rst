Operating point lost in one mismatch sample
===========================================

After the tail lines gained their 1 MOhm rhigh resistors (see the note on the band-pass peak after
a range step), the planted fault ota1_half_copy was no longer caught. In its copy of the project
one of the 30 mismatch samples of bench ``ac_hi`` at tt (sample 17) found no operating point.
Dynamic and true gmin stepping, source stepping and the transient start all failed, with the
model warning that the rhigh resistors' internal nodes ran past their vmax. The row then had no
figure, and a row without a figure does not count as failed. The circuit without the fault found
every operating point in the same run.

With the same mismatch draws, an ideal 1 MOhm in place of each rhigh resistor let that sample
converge, so the resistor model is what stalls the solver. An lv NMOS in triode (0.15 um by
40 um, gate on vdd) was tried in place of rhigh. Its gate current at ff_hot (about 11 nA into
the tail line) lifted the core's tail lines 11 mV above the replica, and the 10 kHz range's tails
ran at 115 nA instead of 20 nA (tail_ratio 2.29, ``signoff run``, schematic), so it was dropped.

The benches' fixture now sets ``.option rshunt=1e13``, 10 TOhm from every node to ground. The
sample converges with it (and with 1e12 and 1e14), while the largest node voltage puts only
0.13 pA through a shunt, against the 150 pA of the 10 kHz range's output DC rows. The block
benches of the OTAs, the core, the follower and the bias tree do not include the fixture, and
found every operating point without a shunt.
