Leakage and headroom of the canceller
=====================================

The canceller's sink sits on the input pin, and its restoring copies sit on lp, br and ap. With
acl low, or with the mean below the pedestal, the circuit must be the specified one, so every
device there must carry nothing with its gate at the rail. The first cut used low-voltage
devices throughout, and an NMOS of 4 um by 4 um with its gate at vss and 0.35 V across it leaked
10.7 nA at ff and 70 C and 0.73 nA at tt (a one-device deck on the kit's models, run here). In
the 10 kHz range, whose full scale is 3 nA, the sink alone took 1.8 nA from the pin at tt with
acl low, and the output DC rows hold lp to 0.15 nA. A series NMOS switch only cut the leak to
2.8 nA at ff and 70 C.

The sink, its diode and replica, the restoring diode and its three copies are thick-oxide
devices. A thick-oxide NMOS of 20 um by 1 um leaks 8.7 pA at ff and 70 C and carries 2 uA at
about 0.7 V of vgs at ss and 0 C, and the PMOS of the same size leaks 16 pA.

The scaling mirrors of the servo failed for the same reason. A diode of 50 low-voltage units at
7 nA sat at 14 mV of vgs, out of saturation, and its one-unit copy carried four times its share,
so the servo held the loop's mean near -9 nA. Those mirrors are thick-oxide devices too.

The control device went the other way. A thick-oxide PMOS at 2 uA left the integrator at 36 mV at
ss_cold and 1.08 V, where the integrator's own copies leave saturation, and f0 moved by 1.2% at
2 uA. It is a low-voltage PMOS at a width over length of 5, which leaves the integrator at 0.22 V
there (``signoff sim signoff/biquad.toml acl_ac --corner ss_cold``, schematic). Its leak reaches the
sink's diode only with acl high and the mean below the pedestal, about 0.5 nA at ff and 70 C.

The thin oxide of the control device has a cost of its own. Its gate current flows into the
integrator, whose copies carry about 60 pA in the 10 kHz range, and it grows as the integrator
falls with the mean. With a control device of 10 um by 2 um the loop's mean rose from 1.2 nA at
3 nA of input to 4.5 nA at 0.2 uA at ff and 70 C, and f0 fell by 1.50% between them, close to the
2% of row acl_f0_10k. A device of 2.5 um by 0.5 um at the same width over length leaves 0.93%
(``signoff sim signoff/biquad.toml acl_ac --corner ff_hot``, schematic). Longer scaling units
(2 um by 8 um) made it worse, at 1.69%, so the drain conductance of the one-unit copies is not the
cause.
