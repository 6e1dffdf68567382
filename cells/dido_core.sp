* dido_core
.include dido_ota1.sp
.include dido_ota2.sp

.subckt dido_core vdd vss n1 n2 g2 vcm nb1 nb2 nbc pc nc lp bp br hp ap
* OTA2's input, with its lead capacitor, comes out on g2 so that the loop can be broken
* at the core's own pins. The top level ties g2 to n2.
xota1 vdd vss n1 n2 vcm nb1 nb2 nbc pc nc bp br hp ap dido_ota1
xota2 vdd vss g2 n1 vcm nb2 nbc pc nc lp hp dido_ota2

* integrating capacitors
* C2 is smaller than C1 by the lead capacitors' load on n2, so that both nodes
* carry the same total and Q stays at 1. The sinks on n1 couple n1 onto vcm through
* msd, which raised Q by 1.3%, so C1 is 2.4% below its former 5 pF and C2 0.3% above
* its former 3.86 pF. f0 and Q at tt then sit within 0.3% of their former values.
* The drawn core's wiring adds about 110 fF on n1 and 105 fF on n2 and g2 together, which
* the capacitors give up. That wiring does not follow the capacitor corner, so the extracted
* core reads 1.7% lower than the schematic at ss_cold, and both capacitors are a further 1.75%
* smaller to keep the worst mismatch sample of the 10 kHz range above 8 kHz there.
xc1 n1 vss cap_cmim w=55.96u l=55.96u $ 4.70 pF
xc2 n2 vss cap_cmim w=49.72u l=49.72u $ 3.71 pF

.ends dido_core
