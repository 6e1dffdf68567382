Loop bench built beside the core
================================

The biquad loop bench built its own loop from the two OTA cells and copies of C1 and C2, with the
injection source in series with OTA2's input. Its margin therefore came from the schematic even
where the whole circuit used a drawn core, and the bench left out the wire loads of the core and
of the top level.

dido_core now brings OTA2's input out on its own pin, g2, and the integrator node on n2. The top
level ties g2 to n2. The loop bench instantiates the core once, with the injection source between
its n2 and g2 pins, and carries the top level's wire loads, so it measures whichever netlist of the
core is simulated.

.. list-table:: Loop margin, schematic, ``signoff sim signoff/biquad.toml loop --corner CORNER``
   :header-rows: 1

   * - Corner
     - 100 kHz range, before
     - 100 kHz range, after
     - 10 kHz range, before
     - 10 kHz range, after
   * - tt
     - 53.41°
     - 53.33°
     - 53.45°
     - 53.37°
   * - ss_cold
     - 54.23°
     - 54.15°
     - 54.23°
     - 54.15°
   * - ff_hot
     - 51.94°
     - 51.86°
     - 52.49°
     - 52.42°

The margin is 0.08° lower because the top level's wire loads now sit on n1 and the bias lines.
Without them the new bench read 53.41° and 53.45° at tt, the figures of the old one. The operating
point of n1 and n2 against vcm is unchanged (0.10 to 0.14 mV and 10.2 to 11.8 mV at tt).
