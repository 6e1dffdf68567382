Canceller current with acl low
==============================

With acl low the canceller must draw nothing and leave the specified circuit alone. Two paths
were found by the supply bench and an operating point of the 100 kHz AC deck.

The reference diode's enable switch first sat between vdd and the diode's source. With the
integrator held at vdd, the reference's one-unit copy conducted backwards from the integrator
into the diode's source and fed 52 nA into the half sink unit and the pedestal. The switch now
sits between the diode's drain and the sinks, so the diode and its copy float off together.

The overload dump's inverter saw its input fall with acl low, because the detector's reference
was off. It turned the dump on, and a fifth of an OTA2 tail flowed from vdd through the
integrator's hold device, 37 nA in the 100 kHz range and 4.6 nA in the 10 kHz range
(``signoff sim signoff/biquad.toml idd --corner tt``: 5.809 uA against 5.772 uA before the
canceller). The inverter is now a NOR gate with aclb, and the whole circuit draws 5.7725 uA at tt,
0.4 nA above the circuit without the canceller.

At 70 C two leaks reached the input pin with acl low, and the crossings run showed them first
(``make crossings``: follower_dc_10k and dc_br_10k missed at ff with 1.08 V and 70 C). The
follower's DC error in the 10 kHz range moved from −0.039 nA to −0.146 nA at ff_hot, against the
row's ±0.075 nA. The low-voltage switch after the clamp's twin leaked the twin's drain down, so
the twin drew about 0.085 nA from the pin through its junction, and the sink's 40 um drain leaked
about 0.02 nA. The twin's switch is a thick-oxide device, so its drain floats at the pin, and a
small thick-oxide switch sits between the pin and the sink. The follower's error at ff_hot is now
−0.045 nA (``signoff sim signoff/biquad.toml out_dc --corner ff_hot``, extracted core).
