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
xc1 n1 vss cap_cmim w=57.05u l=57.05u $ 4.88 pF
xc2 n2 vss cap_cmim w=50.8u l=50.8u $ 3.87 pF

* wire loads
xw_n1 n1 vss cparasitic c=10f
xw_n2 n2 vss cparasitic c=10f
xw_lp lp vss cparasitic c=5f
xw_bp bp vss cparasitic c=5f
xw_br br vss cparasitic c=5f
xw_hp hp vss cparasitic c=5f
xw_ap ap vss cparasitic c=5f
.ends dido_core
