Light step under the canceller
==============================

A step of the mean from the row mean to the largest mean overloads the follower until the sink
has caught up. The linear servo then slews on the difference between the follower's largest
output and the pedestal, scaled down a hundred times onto its 10 pF integrator, about 1 nA in the
100 kHz range. In the first cut the sink reached 0.17 uA of the needed 2 uA 2.2 ms after the
step at tt, and 0.15 uA of 0.2 uA after 22 ms in the 10 kHz range (bench acl_step, schematic).
The slew cannot be raised without raising the servo's unity gain with it, which row
acl_loop_fu_100k holds at f0/50.

The follower's clamp carries the whole excess during the overload, so the canceller watches a
twin of the clamp. The twin first fed a thick-oxide diode at about 0.7 V, above the pin, and
carried almost nothing. It now feeds a low-voltage diode, whose long copy outruns half the
reference once the excess passes about 0.2 uA (20 nA in the 10 kHz range). The detector's node
then falls, and a fifth of an OTA2 tail discharges the integrator through a thick-oxide switch.

A thick-oxide PMOS with its gate on the detector's node first did the discharge, and faded as the
integrator fell, so the step still took 2.4 ms in the 100 kHz range. With the switch and the tail
share the 10 kHz step stopped at 3.28 ms with "timestep too small" at the input pin, where the
inverter before the switch sat in its linear region as the overload ended. A 0.1 pF MIM
capacitor on the detector's node gives it a slow edge, and both steps now settle (204 us and
3.38 ms at tt in the sign-off run, rows acl_step_100k and acl_step_10k).
