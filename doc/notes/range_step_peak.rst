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
range's full scale. Beyond the tail overshoot, the loop units' sinks run ahead of their copies
while the tail current rises tenfold, so a tail line that rises at the pace of the slowest diode
is also needed.

After the follower's repairs were merged, the peak read 190 nA at tt with the supply current at
10.9 uA (bench ``step``, schematic). With the output units and the replica cascode lines of the
second round it reads 170 nA and 11.0 uA. Those changes were not aimed at the peak, and which of
them lowered it was not separated.

One more small change was tried on a scratch copy: a capacitor from each replica drain
(nb1_drain, nb2_drain) to vss, so that the drain rises more slowly after the step. 0.3 pF gave a
peak of 145 nA (supply peak 9.8 uA) and 1 pF gave 97 nA (8.0 uA), but with 1 pF the tails took
23.3 us to settle after a step up and 37.1 us after a step down (bench ``bias``, tt) instead of
8.0 us and 18.8 us, which eats into the range settling rows. Neither reaches 60 nA, so the
capacitors were not kept.

Edge charge of the parked groups
--------------------------------

Once the tail lines were made to ramp, two fast edges were left, and both come from the add
groups of the bank, which are parked at vdd in the 10 kHz range. When rng steps up, the charge
held on a tail group's drain lifts the replica drain from 0.48 V to 1.14 V within 20 ns. The
0.1 pF across the follower and the follower's own gate capacitance carry that edge onto nb1 and
nb2, which jump by about 45 mV before any current has changed. On a scratch copy without the
0.1 pF capacitors the jump was 19 mV, and with the generator's add group left unswitched it was
still 47 mV. The generator's add group does the same to nbc, which jumps by 0.35 V in 20 ns. Every
tail cascode follows nbc, and the charge that their sources take is drawn from the outputs as a
spike of about 55 nA on bp that lasts 20 ns.

Repair
------

The repair sits in the bias tree and has four parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Effect
   * - The follower's supply is drawn through a short PMOS of about 100 nA on pgate
     - xlim1, xlim2
     - The follower delivers at most about 90 nA while the replica drain is high, in the first
       0.5 us after a step up, instead of following the drain at once. The down step was already
       limited by the follower's 20 nA sink.
   * - A PMOS on each replica drain, with its gate on the follower's supply
     - xcl1, xcl2
     - The clamp conducts only while the limit holds and the supply node is pulled down. At the
       step it takes up to 470 nA of the charge that the switched-in group dumps on the replica
       drain, brings the drain from 1.15 V back to 0.73 V within 0.2 us, and is off again after
       0.6 us. With the limiter alone nb1 overshot by 23 mV, and with the clamp by 11 mV.
   * - 1 MOhm (rhigh) between the follower and the core's tail line
     - xrf1, xrf2
     - The replica tail stays on the follower's side (nb1_fast, nb2_fast). The core's lines
       follow with a time constant of about 2 us, so that their current rises at a pace that
       the diodes follow, and the drain's edge does not reach them.
   * - The generator's add group is parked on a copy of the generator in the 10 kHz range
     - xpark_nbc, xpark_top, xpark_bot
     - The group's drain sits at 0.36 V instead of vdd, so nbc rises smoothly to its 100 kHz
       value. The group never turns off, so its charge dummy was removed.

With the whole repair, the follower carries 90 nA at most and 60 nA 2 us after the step. nb1
jumps by 2 mV at the edge, covers 64% of its rise from 0.130 V to 0.223 V in the first 2 us, and
comes within 2 mV of its final value in 10 us without overshoot (scratch run of bench ``step`` at
tt, from the schematic).

The rhigh model later stalled the operating point of one mismatch sample of a planted fault's
run, and the whole-circuit benches now carry a 10 TOhm shunt on every node (see the note on the
lost operating point).

The clamp's gate is the follower's supply node, which the limiter holds at vdd whenever the
follower takes less than its limit. In both ranges and at power-up the follower takes the 20 nA
of its sink, so the clamp is off at every operating point and holds no node at power-up through
vcm or any other slow line. The limiter is a short device that does not match the bank, and it
only bounds the follower's current during the step.

The parking costs the generator group's 30 nA in the 10 kHz range. The 100 kHz range's supply
current does not change. The leakage of the core's tail lines flows through the resistor and puts the core's
lines below the replica's by 40 uV at tt and 120 uV at ff_hot in the 100 kHz range (operating
point of bench ``step``, schematic), about 0.1% and 0.3% of the tail current. ap_phase_f0 at
ff_hot reads -189.80 deg against -189.81 deg before (bench ``ac_hi``, schematic).

Attempts
--------

Every figure is the peak of bp within 10 us after the step up, from the schematic at tt. Runs
marked scratch are ngspice on a copy of the deck of bench ``step`` with the changed cell, run to
40 us or 100 us. The others are bench ``step`` through signoff.

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Peak
     - Outcome
   * - None (before the repair)
     - ``step``, tt
     - 171.0 nA
     - Reference, 33.4 nA after the step down.
   * - Follower supply from 16 fingers of the bank, about 98 nA
     - ``step``, tt
     - 128.1 nA
     - Dropped. The fingers' output capacitance (about 0.17 pF) discharged through the follower at
       360 nA for 0.4 us, so the line still rose 70 mV in 0.2 us.
   * - Follower supply from a single PMOS 0.8 um by 4 um on pgate
     - ``step``, tt
     - 87.4 nA
     - Kept. The line ramps at 18 mV/us, but it still jumps 60 mV at the edge and overshoots by
       23 mV.
   * - The above with the clamp on the replica drain
     - ``step``, tt
     - 75.9 nA
     - Kept. Overshoot of nb1 11 mV, the drain held near 0.82 V. The peak was now a spike of 0.1
       us at the edge.
   * - The limiter at 0.5 um and at 0.35 um
     - scratch
     - 79.5 nA and 81.3 nA
     - Dropped. A slower ramp does not reach the edge spike.
   * - The clamped follower with an ideal resistor of 200 kOhm or 500 kOhm to the core's lines
     - scratch
     - 63.3 nA and 58.9 nA
     - Kept. The remaining peak was the nbc spike 12 ns after the edge.
   * - The above (500 kOhm) with the generator's add group parked
     - scratch
     - 53.0 nA
     - Kept, with 1 MOhm for margin (33.7 nA on the scratch copy).
   * - The repair as committed, rhigh of 1 MOhm
     - ``step``, tt
     - 30.6 nA
     - Kept. 33.6 nA after the step down.
   * - The replica tail moved onto the core's side of the resistor, to remove the leakage offset
     - scratch
     - 67.7 nA
     - Dropped. The replica loop then drives the follower's side ahead of the resistor and
       undoes the ramp.

Figures after the repair
------------------------

All figures are from the schematic, before the repair and after it.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench, corner
     - Before
     - After
   * - step_peak_up
     - ``step``, tt
     - 171.0 nA
     - 30.6 nA
   * - step_peak_down
     - ``step``, tt
     - 33.4 nA
     - 33.6 nA
   * - settle_range
     - ``settle``, tt
     - 27.5 us
     - 24.0 us
   * - settle_range
     - ``settle``, ss_cold
     - 28.0 us
     - 23.7 us
   * - settle_range_10p
     - ``settle_10p``, tt
     - 32.7 us
     - 31.8 us
   * - settle_range_10p
     - ``settle_10p``, ss_cold
     - 31.3 us
     - 32.5 us
   * - tail_ratio
     - ``bias``, tt
     - 10.0016
     - 9.9984
   * - tail_ratio
     - ``bias``, ss_cold
     - 9.9793
     - 9.9770
   * - tail_ratio
     - ``bias``, ff_hot
     - 9.9500
     - 9.9422
   * - idd_100k
     - ``idd``, tt
     - 5.742 uA
     - 5.744 uA
   * - idd_10k
     - ``idd``, tt
     - 0.836 uA
     - 0.866 uA
   * - noise_bp
     - ``noise``, tt
     - 0.769 nA
     - 0.767 nA

Every operating point was found in bench ``five`` at ss_cold with 30 samples and in bench
``ac_lo`` at ss_cold with 30 samples. The tails settle in 4.1 us after a step up and 15.3 us
after a step down (bench ``bias``, tt) instead of 8.0 us and 18.8 us. At the other corners the
peaks, which the rows take at tt only, read 25.5 nA up and 25.7 nA down at ss_cold (101.4 nA and
22.0 nA before) and 48.9 nA up and 47.5 nA down at ff_hot (240.1 nA and 47.0 nA before).

The worst of 30 samples of tf_gain_mismatch at tt reads 2.33 dB after the repair against 1.78 dB
before (bench ``five``). The new devices of the tree change the mismatch draw of every device
that follows them at each seed. The repaired circuit with the limiter, the clamp and the
resistor disconnected but still in the netlist gives 2.33 dB at the same sample, and the
unrepaired circuit with two unconnected PMOS added gives 3.19 dB, so the change in that figure
comes from the draws and not from the repair.
