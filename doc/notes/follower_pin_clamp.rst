Input pin during overload
=========================

When the photocurrent exceeds the follower's input sinks, the common-gate device cuts off and
nothing but the photodiode's capacitance and shunt is left on the pin. In the first landing,
300 nA for 290 us into the 10 kHz range drove the pin to 2.6 V at tt and 3.5 V at ss_cold with
the photodiode's shunt to ground, far above vdd, and lp took 250 to 300 us after the overload to
come back within 2%, most of it spent pulling the pin down from there.

The follower now has a PMOS clamp from the pin to ground whose gate is the regulating amplifier's
output. In normal operation the clamp is held off by the common-gate device's vgs. Once the
branch runs out, the amplifier pulls its output to ground, the clamp turns on and takes the
excess, and the pin stays within about 0.15 V of its regulated voltage. The clamp's well sits on
the pin to avoid body effect.

The clamp alone did not make the recovery fast. With a branch of 6/8 of fb, which would have
passed the 30 nA mean of the range step in the 10 kHz range, the follower drove more than OTA2's
tail into n1 during the overload, n2 ran to the rail, and lp recovered 3.0 times slower than it
settles after an in-range step, in both ranges at tt. The branch is therefore held below OTA2's
tail (see the note on the follower's input range).

The ``overload`` bench applies an in-range step (30 nA in the 100 kHz range, 3 nA in the 10 kHz
range), then 300 nA above the mean for 290 us, and prints the highest pin voltage during the
overload and lp's time to come within 2% of the step after each event. Figures on the schematic,
``signoff sim signoff/biquad.toml overload --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Corner
     - pin, 100 kHz range
     - step settling, recovery
     - pin, 10 kHz range
     - step settling, recovery
   * - tt
     - 0.406 V
     - 13.4 us, 16.4 us
     - 0.360 V
     - 133.8 us, 164.1 us
   * - ss_cold
     - 0.461 V
     - 14.3 us, 18.1 us
     - 0.424 V
     - 145.8 us, 181.8 us
   * - ff_hot
     - 0.347 V
     - 12.0 us, 14.0 us
     - 0.280 V
     - 120.3 us, 145.0 us

Recovery is 1.17 to 1.26 times the in-range settling, which the rows overload_recovery_100k and
overload_recovery_10k hold at 1.5. It is slower than the in-range step because lp returns from
the branch's limit, several times the in-range step away.

The clamp's well must sit on the pin. With the well on vdd the clamp turned on about 0.1 V
higher and the recovery reached 1.54 times the in-range settling in the 10 kHz range at ss_cold.
A clamp of 1 um by 0.4 um left two of 30 mismatch samples of the 100 kHz AC deck at ss_cold
without an operating point. The 2 um by 0.5 um device converges in all of them.
