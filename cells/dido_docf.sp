* dido_docf

.subckt dido_docf_reg vdd vss iin fb gate

* regulating amplifier
xamp gate iin vss vss sg13_lv_nmos w=0.5u l=10u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ low w/l puts the pin near 0.35 v
xload1 gate fb vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ bias unit, two give ifb/2
xload2 gate fb vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ bias unit

* lead compensation
* The zero is set by the 1/gm of a biased diode in series with the capacitor, so it moves
* with the range current instead of staying at a fixed rc frequency.
xleadsrc lead fb vdd vdd sg13_lv_pmos w=0.5u l=26u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ about ifb/40, sets the lead diode gm
xleaddio lead lead vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ weak inversion, 1/gm sets the zero
xcc gate lead cap_cmim w=18u l=18u $ zero below the 10 pf crossover

xw_gate gate vss cparasitic c=2f
.ends dido_docf_reg

.subckt dido_docf_cg vdd vss iin fb gate zl zbr zhp zap

* fb diode, four bias units
xfb1 fb fb vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ bias unit, ifb/4 each
xfb2 fb fb vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ bias unit
xfb3 fb fb vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ bias unit
xfb4 fb fb vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ bias unit

* sink reference, a cascoded diode
xnrefsrc nref fb vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ bias unit
xnrefcas nref ncas nrefmid vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ wide, low vgs
xnref nrefmid nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit, long for matching

* cascode bias
xcassrc ncas fb vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ half unit, ifb/8
xcasdio ncas ncas vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ low w/l, vgs above the sink vdsat

* input sink
xsin1 iin nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit
xsin2 iin nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit

* common-gate device
xcg turn gate iin vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ weak inversion for gm, small gate load

* first mirror
xturn turn turn vdd vdd sg13_lv_pmos w=4u l=5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ matched pair, about 1.2% at 22 na
xtcopy sum turn vdd vdd sg13_lv_pmos w=4u l=5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ matched pair

* summing node
* The sink takes both bias currents, so the output diode carries its own bias plus iin
* and the second mirror does not invert the signal.
xssum1 sumlow nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit
xssum2 sumlow nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit
xssum3 sumlow nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit
xssum4 sumlow nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit
xsumcas sum ncas sumlow vss sg13_lv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ four units of current, same density

* output diode and copies
xout sum sum vdd vdd sg13_lv_pmos w=4u l=5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ matched to zl
xzl zl sum vdd vdd sg13_lv_pmos w=4u l=5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ matched to the diode
xzbr zbr sum vdd vdd sg13_lv_pmos w=2u l=2.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ same w/l, quarter area
xzhp zhp sum vdd vdd sg13_lv_pmos w=2u l=2.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ same w/l, quarter area
xzap zap sum vdd vdd sg13_lv_pmos w=2u l=2.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ same w/l, quarter area

* bias cancellers
xczl1 zllow nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit
xczl2 zllow nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit
xczlcas zl ncas zllow vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ two units of current
xczbr1 zbrlow nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit
xczbr2 zbrlow nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit
xczbrcas zbr ncas zbrlow vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ two units of current
xczhp1 zhplow nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit
xczhp2 zhplow nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit
xczhpcas zhp ncas zhplow vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ two units of current
xczap1 zaplow nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit
xczap2 zaplow nref vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ sink unit
xczapcas zap ncas zaplow vss sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ two units of current

* wire loads
xw_iin iin vss cparasitic c=5f
xw_turn turn vss cparasitic c=3f
xw_sum sum vss cparasitic c=8f
xw_nref nref vss cparasitic c=15f
xw_ncas ncas vss cparasitic c=10f
xw_fb fb vss cparasitic c=5f
.ends dido_docf_cg

.subckt dido_docf vdd vss iin fb zl zbr zhp zap
xreg vdd vss iin fb gate dido_docf_reg
xcg vdd vss iin fb gate zl zbr zhp zap dido_docf_cg
.ends dido_docf
