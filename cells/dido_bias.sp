* dido_bias

* pmos source, n fingers of 6.1 nA with a low-voltage cascode
.subckt dido_bias_psrc out gate casc vdd n=1 f=1
xbot mid gate vdd vdd sg13_lv_pmos w={n*f*0.5u} l=40u ng={n} as={n*f*0.145p} ad={n*f*0.145p} ps={n*2*(f*0.5u+0.29u)} pd={n*2*(f*0.5u+0.29u)} $ long unit for ratio matching
xtop out casc mid vdd sg13_lv_pmos w={n*f*4u} l=1u ng={n} as={n*f*1.16p} ad={n*f*1.16p} ps={n*2*(f*4u+0.29u)} pd={n*2*(f*4u+0.29u)} $ wide, keeps the unit drain near 0.2 V
.ends dido_bias_psrc

* pmos charge dummy, same gate area as n fingers at a sixteenth of their current
.subckt dido_bias_pdummy out gate casc vdd n=1 f=1
.param fingers={max(1,floor(n*f/4+0.5))}
xbot mid gate vdd vdd sg13_lv_pmos w={n*f*0.125u} l=160u ng={fingers} as={n*f*0.036p} ad={n*f*0.036p} ps={2*(n*f*0.125u+fingers*0.29u)} pd={2*(n*f*0.125u+fingers*0.29u)} $ unit width, four times the length
xtop out casc mid vdd sg13_lv_pmos w={n*f*1u} l=4u ng={fingers} as={n*f*0.29p} ad={n*f*0.29p} ps={2*(n*f*1u+fingers*0.29u)} pd={2*(n*f*1u+fingers*0.29u)} $ cascode area, w/l over 16
.ends dido_bias_pdummy

* nmos sink, n fingers of 5 nA with a low-voltage cascode
.subckt dido_bias_nsnk out gate casc vss n=1
xbot mid gate vss vss sg13_lv_nmos w={n*0.15u} l=40u ng={n} as={n*0.044p} ad={n*0.044p} ps={n*0.88u} pd={n*0.88u} $ long unit, 0.23 V at 5 nA
xtop out casc mid vss sg13_lv_nmos w={n*1u} l=1u ng={n} as={n*0.29p} ad={n*0.29p} ps={n*2.58u} pd={n*2.58u} $ wide, unit drain at 0.14 V
.ends dido_bias_nsnk

* nmos charge dummy, same gate area as n fingers at a sixteenth of their current
.subckt dido_bias_ndummy out gate casc vss n=1
.param fingers={max(1,floor(n/4+0.5))}
xbot mid gate vss vss sg13_lv_nmos w={n*0.0375u} l=160u ng={fingers} as={n*0.011p} ad={n*0.011p} ps={2*(n*0.0375u+fingers*0.29u)} pd={2*(n*0.0375u+fingers*0.29u)} $ unit width, four times the length
xtop out casc mid vss sg13_lv_nmos w={n*0.25u} l=4u ng={fingers} as={n*0.0725p} ad={n*0.0725p} ps={2*(n*0.25u+fingers*0.29u)} pd={2*(n*0.25u+fingers*0.29u)} $ cascode area, w/l over 16
.ends dido_bias_ndummy

.subckt dido_bias vdd vss iref rng vcm nb1 nb2 nbc pc pco fb

* finger counts, the 10 kHz range uses the lo group and the 100 kHz range adds the add group
* The lo fingers are widened and the trim finger set so that the nominal f0 of each range sits
* in the middle of its own window at the typical corner. The damping tail nb1 gets a larger trim
* in the 100 kHz range, where the loop units' residual lag raises Q by about 2%.
.param tail_lo=3 tail_lo_f=1.048 tail_add=27 damp_trim=1.86 tail_trim=1.24
.param gen_lo=3 gen_add=5
.param master_sink=17 master_count=14 vcm_count=4
.param fb_lo=6 fb_add=54

* Every switched tail group has a dummy of the same gate area that is switched the other way. The
* channel charge of a group that turns on or off would otherwise land on the bank gate, whose
* recovery takes tens of microseconds. Cascodes sit on their own gate lines for the same reason.
* The area factors were set for the least residual step at the typical corner. The generator's
* add group is steered instead and never turns off, so it needs no dummy.
.param dummy_area_p=1.0 dummy_area_n=0.85

* range select
xinv1p rngb rng vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ logic inverter
xinv1n rngb rng vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ logic inverter
xinv2p rngi rngb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ logic inverter
xinv2n rngi rngb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ logic inverter

* nmos bank on the reference, fixed outputs only
xref iref iref iref vss dido_bias_nsnk n=20
xsnk_master pgate iref iref vss dido_bias_nsnk n={master_sink}
xsnk_vcm vcm_gate iref iref vss dido_bias_nsnk n=5
xsnk_pcas pcas iref iref vss dido_bias_nsnk n=2

* range-scaled nmos outputs, on a gate line of their own
xsnk_fb_lo fb fb_gate ncas vss dido_bias_nsnk n={fb_lo}
xsnk_fb_add fb_sw fb_gate ncas vss dido_bias_nsnk n={fb_add}
xdum_fb fb_dummy fb_gate ncas vss dido_bias_ndummy n={fb_add*dummy_area_n}

* nmos bank switches
xswp_fb fb rngb fb_sw vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ fb sits low enough for a pmos alone. An nmos beside it leaked up to 10% of the 10 kHz range's fb at the fast hot corner.
xoff_fb fb_sw rngb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ clamp, minimum
xdon_fb fb_dummy rngi vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ dummy switch, minimum
xdoff_fb fb_dummy rngi vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ dummy clamp, minimum

* cascode gate lines
xpcas pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ vsg of a top plus 0.2 V
xsrc_ncas ncas pgate pcas vdd dido_bias_psrc n=2
xncas ncas ncas vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u $ vgs of a top plus 0.15 V
xsrc_fb_gate fb_gate pgate pcas vdd dido_bias_psrc n=4
xfb_gate fb_gate fb_gate fb_gate vss dido_bias_nsnk n=5

* pmos bank
xsrc_master pgate pgate pcas vdd dido_bias_psrc n={master_count}
xsrc_nb1_lo nb1_drain pgate pcas vdd dido_bias_psrc n={tail_lo} f={tail_lo_f}
xsrc_nb1_add nb1_sw pgate pcas vdd dido_bias_psrc n={tail_add}
xsrc_nb1_trim nb1_sw pgate pcas vdd dido_bias_psrc n=1 f={damp_trim}
xsrc_nb2_lo nb2_drain pgate pcas vdd dido_bias_psrc n={tail_lo} f={tail_lo_f}
xsrc_nb2_add nb2_sw pgate pcas vdd dido_bias_psrc n={tail_add}
xsrc_nb2_trim nb2_sw pgate pcas vdd dido_bias_psrc n=1 f={tail_trim}
xsrc_nbc_lo nbc pgate pcas vdd dido_bias_psrc n={gen_lo}
xsrc_nbc_add nbc_sw pgate pcas vdd dido_bias_psrc n={gen_add}
xdum_nb1 nb1_dummy pgate pcas vdd dido_bias_pdummy n={tail_add+damp_trim} f={dummy_area_p}
xdum_nb2 nb2_dummy pgate pcas vdd dido_bias_pdummy n={tail_add+tail_trim} f={dummy_area_p}

* pmos bank switches
xswn_nb1 nb1_sw rngi nb1_drain vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ switch, low leakage
xswp_nb1 nb1_sw rngb nb1_drain vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ switch, low leakage
xoff_nb1 nb1_sw rngi vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ clamp, minimum
xswn_nb2 nb2_sw rngi nb2_drain vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ switch, low leakage
xswp_nb2 nb2_sw rngb nb2_drain vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ switch, low leakage
xoff_nb2 nb2_sw rngi vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ clamp, minimum
xswn_nbc nbc_sw rngi nbc vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ switch, low leakage
xswp_nbc nbc_sw rngb nbc vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ switch, low leakage
xpark_nbc nbc_sw rngb nbc_park vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ steering switch, minimum
xdon_nb1 nb1_dummy rngb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ dummy switch, minimum
xdoff_nb1 nb1_dummy rngb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ dummy clamp, minimum
xdon_nb2 nb2_dummy rngb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ dummy switch, minimum
xdoff_nb2 nb2_dummy rngb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ dummy clamp, minimum

* generator add group parking
* In the 10 kHz range the generator's add group runs into a copy of the generator instead of
* being clamped to vdd. A group parked at vdd dumped its drain charge on nbc when it was switched
* in, which kicked nbc up by 0.35 V in 20 ns and every tail cascode with it. Parking costs the
* group's 30 nA in the 10 kHz range only.
xpark_top nbc_park nbc_park nbc_park_mid vss sg13_lv_nmos w=0.65u l=1u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u $ as xnbc_top, parks at 0.36 V between the two ranges' nbc
xpark_bot nbc_park_mid nbc_park vss vss sg13_lv_nmos w=0.15u l=30u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u $ as xnbc_bot

* tail replicas
* The replica tc drain drives the tu gate through a follower, so that tc stays saturated and the
* replica tu drain sits where the core's does. The capacitor across the follower keeps the loop
* close to a single pole.
* After a step up the core's tail lines must rise no faster than the loop units' pmos diodes can
* follow, or the tail-matched sinks run ahead of their copies and pull n1 and n2 down. The core's
* lines are fed through 1 MOhm and rise with a time constant of about 2 us. The follower's supply
* is limited, and the clamp, whose gate is that supply, takes the charge that the switched-in
* group dumps on the replica drain, so that neither the drain's edge nor an overshoot reaches the
* lines. The clamp is off whenever the follower is below its limit, at power-up too.
xtc1 nb1_drain nbc tail1 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ core tc
xtu1 tail1 nb1_fast vss vss sg13_lv_nmos w=4u l=16u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ core tu
xsf1 nb1_supply nb1_drain nb1_fast vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u $ about 0.3 V shift at 20 nA
xsk1 nb1_fast iref vss vss sg13_lv_nmos w=0.6u l=40u ng=4 as=0.18p ad=0.18p ps=3.52u pd=3.52u $ 20 nA, works down to 0.07 V
xcc1 nb1_drain nb1_fast cap_cmim w=8.2u l=8.2u $ 0.1 pF, more slows the 10 kHz range
xlim1 nb1_supply pgate vdd vdd sg13_lv_pmos w=0.8u l=4u ng=1 as=0.23p ad=0.23p ps=2.18u pd=2.18u $ about 100 nA, short and unmatched, it only bounds the step
xcl1 vss nb1_supply nb1_drain vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ off with its gate at vdd in both ranges
xrf1 nb1_fast nb1 vss rhigh w=0.5u l=340u $ 1 MOhm, 2 us with the line
xtc2 nb2_drain nbc tail2 vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ core tc
xtu2 tail2 nb2_fast vss vss sg13_lv_nmos w=4u l=16u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ core tu
xsf2 nb2_supply nb2_drain nb2_fast vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u $ about 0.3 V shift at 20 nA
xsk2 nb2_fast iref vss vss sg13_lv_nmos w=0.6u l=40u ng=4 as=0.18p ad=0.18p ps=3.52u pd=3.52u $ 20 nA, works down to 0.07 V
xcc2 nb2_drain nb2_fast cap_cmim w=8.2u l=8.2u $ 0.1 pF, more slows the 10 kHz range
xlim2 nb2_supply pgate vdd vdd sg13_lv_pmos w=0.8u l=4u ng=1 as=0.23p ad=0.23p ps=2.18u pd=2.18u $ about 100 nA, short and unmatched, it only bounds the step
xcl2 vss nb2_supply nb2_drain vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ off with its gate at vdd in both ranges
xrf2 nb2_fast nb2 vss rhigh w=0.5u l=340u $ 1 MOhm, 2 us with the line

* cascode gate generators
xnbc_top nbc nbc nbc_mid vss sg13_lv_nmos w=0.65u l=1u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u $ tc current density
xnbc_bot nbc_mid nbc vss vss sg13_lv_nmos w=0.15u l=30u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u $ sets the tu drain

* cascode lines, each a replica of a diode of the core and its copies' cascode
* No diode of the core carries a cascode, so pc and pco must put the copies' drains at their
* diode's own vsg in both ranges and at every corner. pc serves the loop units and pco the
* output units, which leaves the core's nc port.
* pc runs at an eighth of a tail on a narrow tu. Its narrow-width shift leaves the loop copies'
* vds 20 to 44 mV below their diodes' at tt and ss_cold and within 6 mV at ff_hot. The offset
* is kept, because a pc that tracks exactly leaves the loop copies' cascodes at -11 mV of margin
* at ss_cold in the 100 kHz range.
xpc_tu pc_tu nb2 vss vss sg13_lv_nmos w=0.5u l=20u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ tu at an eighth, 20 um long because the core tu it follows now has 2 um fingers
xpc_tc pc nbc pc_tu vss sg13_lv_nmos w=0.25u l=1u ng=1 as=0.073p ad=0.073p ps=1.08u pd=1.08u $ tc at an eighth
xpc_diode pc_mid pc_mid vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ loop diode density less a narrow-width offset
xpc_casc pc pc pc_mid vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ loop pcu density

* pco runs at a quarter of a tail through four tu in series, which carry a quarter of a tail
* at every corner, where a single narrow or long tu is off by up to a factor of two.
xpco_tu1 pco_tu nb1 pco_tu1 vss sg13_lv_nmos w=4u l=16u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ core tu
xpco_tu2 pco_tu1 nb1 pco_tu2 vss sg13_lv_nmos w=4u l=16u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ core tu
xpco_tu3 pco_tu2 nb1 pco_tu3 vss sg13_lv_nmos w=4u l=16u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ core tu
xpco_tu4 pco_tu3 nb1 vss vss sg13_lv_nmos w=4u l=16u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ core tu
xpco_tc pco nbc pco_tu vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ tc at a quarter
xpco_diode pco_mid pco_mid vdd vdd sg13_lv_pmos w=1.2u l=1.5u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u $ output diode density plus a quarter against the narrow-width shift
xpco_casc pco pco pco_mid vdd sg13_lv_pmos w=0.8u l=1u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u $ output pcu density plus a quarter against the narrow-width shift

* common-mode reference, on its own mirror so that range steps on the bank gate do not reach it
xsrc_vcm_diode vcm_gate vcm_gate vcm_gate vdd dido_bias_psrc n={vcm_count}
xsrc_vcm vcm vcm_gate vcm_gate vdd dido_bias_psrc n={vcm_count}
xvcm_diode vcm vss vss vcm sg13_lv_pmos w=0.15u l=20u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u $ own well, 0.59 V at 24 nA
xvcm_cap vcm vss cap_cmim w=45u l=45u $ 3 pF for noise

* wire loads
xcw_pgate pgate vss cparasitic c=20f
xcw_pcas pcas vss cparasitic c=20f
xcw_ncas ncas vss cparasitic c=10f
xcw_fb_gate fb_gate vss cparasitic c=10f
xcw_iref iref vss cparasitic c=10f
xcw_rngi rngi vss cparasitic c=10f
xcw_rngb rngb vss cparasitic c=10f
.ends dido_bias
