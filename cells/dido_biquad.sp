* dido_biquad
.include dido_bias.sp
.include dido_docf.sp
.include dido_core.sp
.include dido_acl.sp

.subckt dido_biquad vdd vss iin rng iref lp bp hp br ap acl
xbias vdd vss iref rng vcm nb1 nb2 nbc pc nc fb dido_bias
xdocf vdd vss iin fb n1 br hp ap zacl zhalf zovl dido_docf
xcore vdd vss n1 n2 n2 vcm nb1 nb2 nbc pc nc lp bp br hp ap dido_core

* The canceller's integrator drives its control gate at the top level, so that the servo loop
* can be broken at the cell's own pins.
xacl vdd vss acl rng iin zacl zhalf zovl nb2 nbc integ integ lp br ap dido_acl

* wire loads, bias and signal routing between blocks
xw_n1 n1 vss cparasitic c=20f
xw_vcm vcm vss cparasitic c=15f
xw_nb1 nb1 vss cparasitic c=10f
xw_nb2 nb2 vss cparasitic c=10f
xw_nbc nbc vss cparasitic c=10f
xw_pc pc vss cparasitic c=10f
xw_nc nc vss cparasitic c=10f
xw_fb fb vss cparasitic c=10f
xw_iin iin vss cparasitic c=2f
xw_zacl zacl vss cparasitic c=10f
xw_zhalf zhalf vss cparasitic c=10f
xw_zovl zovl vss cparasitic c=5f
.ends dido_biquad
