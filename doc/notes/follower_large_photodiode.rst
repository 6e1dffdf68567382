Range step with a 10 pF photodiode
==================================

The follower's loop is built for photodiodes of 1 to 10 pF. With 10 pF, the range-step row (30 nA
tone on a 30 nA mean, rng from 10 kHz to 100 kHz) took 73.8 us at ss_cold on the first landing
against its 50 us limit (``settle_10p`` deck, schematic). Before the step the 10 kHz range was
overloaded and the pin ran up to about 0.77 V. After the step the pin had to be pulled back through
the input sinks, whose gate line (about 12 pF of 120 um gates) was driven by one fb/8 diode and
took tens of microseconds to reach its new current.

Three changes in dido_docf remove this:

- the overload clamp holds the pin within about 0.15 V of its regulated voltage before the step
  (see the note on the pin clamp), so 10 pF no longer has to be discharged after it,
- the sink units are 0.4 um by 64 um, at the same W/L as before, which cuts the gate line to
  about 3 pF,
- the gate line's diode takes a whole fb unit (fb/4) into two sink units, so the line comes
  within 20 mV of its new level 5 us after the step and within 4 mV after 10 us (ss_cold).

Before the step the clamp holds the pin at 0.34 to 0.35 V at ss_cold, close to the 0.39 V at which
the 100 kHz range regulates it, and n2 stays off the rail because the follower passes less than
OTA2's tail. This also shortens the range step with the 2 pF photodiode.

The input branch is not sized for the 30 nA mean in the 10 kHz range. That mean is above OTA2's
tail in that range, so no follower could pass it on to lp. A branch above the tail would drive
the core into saturation before the step and slow the recovery from any overload (see the note
on the follower's input range), while below the tail the excess goes to ground through the clamp.

The ``settle_10p`` deck shares its body with the ``settle`` deck and changes only the photodiode.
Figures on the schematic, ``signoff sim signoff/biquad.toml settle settle_10p --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 pF (settle_range)
     - 10 pF (settle_range_10p)
   * - tt
     - 26.8 us
     - 32.6 us
   * - ss_cold
     - 28.1 us
     - 30.9 us

The first landing gave 33.6 us and 41.8 us with 2 pF.
