* dido_docf

.subckt dido_docf_reg vdd vss iin fb gate

* regulating amplifier
xamp gate iin vss vss sg13_lv_nmos w=1u l=3u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ moderate inversion, sets the pin voltage
xload gate fb vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ about 13 bias units, amplifier gm near 12 us

* lead compensation
* The lead resistance is the 1/gm of a pmos diode whose sink copies the amplifier from the pin,
* so the zero moves with the range current. The smallest mim keeps the gain flat up to 2 f0.
xleadsnk lead iin vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.044p ad=0.044p ps=0.88u pd=0.88u $ amplifier copy at about 1/40
xleaddio lead lead vdd vdd sg13_lv_pmos w=0.5u l=1.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ weak inversion, 1/gm sets the zero
xcc gate lead cap_cmim w=7u l=7u $ smallest mim, zero near 1 mhz

xw_gate gate vss cparasitic c=2f
xw_lead lead vss cparasitic c=2f
.ends dido_docf_reg

.subckt dido_docf_cg vdd vss iin fb gate zl zbr zhp zap zacl zhalf zovl

* fb diode, four bias units
xfb1 fb fb vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ bias unit, ifb/4 each
xfb2 fb fb vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ bias unit
xfb3 fb fb vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ bias unit
xfb4 fb fb vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ bias unit

* sink reference
* The sink gate line carries about 3 pF of gates and must follow a range step within a few
* microseconds, so its diode takes a whole fb unit into two sink units.
xnrefsrc nref fb vdd vdd sg13_lv_pmos w=2u l=10u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ bias unit, ifb/4
xnref1 nref nref vss vss sg13_lv_nmos w=0.4u l=64u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ sink unit (ifb/8), 26 um2 for a light gate line
xnref2 nref nref vss vss sg13_lv_nmos w=0.4u l=64u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ sink unit

* cascode bias
* The sinks under the cascodes must work at the pin voltage, where the input sinks sit. The line
* is a replica of the regulating amplifier (its vgs is the pin voltage) under a diode at the
* cascodes' current density.
xcassrc ncas fb vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ half unit, ifb/8
xcasdio ncas ncas pinrep vss sg13_lv_nmos w=0.6u l=3u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u $ a little denser than the cascodes, which hold their sources at the pin
xpinrep pinrep pinrep vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ amplifier density at ifb/8

* input sink
* The common-gate branch carries 2.5/8 of fb, which keeps the follower's largest output below
* OTA2's tail in both ranges. More would let an overload rail n2 and triple the recovery. The
* first mirror carries the whole branch, so it clips no earlier than the branch itself.
xsin1 iin nref vss vss sg13_lv_nmos w=0.4u l=64u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ sink unit
xsin2 iin nref vss vss sg13_lv_nmos w=0.4u l=64u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ sink unit
xsinh iin nref vss vss sg13_lv_nmos w=0.2u l=64u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u $ half sink unit

* common-gate device
xcg turn gate iin vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ weak inversion, vgs keeps the clamp off at the fast corner

* overload clamp
* Once the input exceeds the sinks, the amplifier pulls gate to ground and this pmos takes the
* excess to ground, so the pin stays within about 0.15 V of regulation. It is off by the
* common-gate device's vgs in normal operation. Its well sits on the pin to avoid body effect.
xclamp vss gate iin iin sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 300 nA near threshold
xclampc zovl gate iin iin sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ the clamp's twin for the canceller's overload detector, off and open with acl low

* first mirror
xturn turn turn vdd vdd sg13_lv_pmos w=3.5u l=1.45u ng=1 as=1.02p ad=1.02p ps=6.58u pd=6.58u $ output diode's density at zero input, so the copy's vds equals the diode's
xtcopy sum turn vdd vdd sg13_lv_pmos w=3.5u l=1.45u ng=1 as=1.02p ad=1.02p ps=6.58u pd=6.58u $ matched pair

* summing node
* The sink takes the mirrored 2.5 units plus half a unit, so the output diode carries half a sink
* unit plus iin and the second mirror does not invert the signal. Every half unit here has a
* partner of the same width in the input sink or the canceller, so width errors cancel on zl.
xssum1 sumlow nref vss vss sg13_lv_nmos w=0.4u l=64u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ sink unit
xssum2 sumlow nref vss vss sg13_lv_nmos w=0.4u l=64u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ sink unit
xssumh1 sumlow nref vss vss sg13_lv_nmos w=0.2u l=64u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u $ half sink unit, matches the input's
xssumh2 sumlow nref vss vss sg13_lv_nmos w=0.2u l=64u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u $ half sink unit, matches the canceller's
xsumcas sum ncas sumlow vss sg13_lv_nmos w=2.8u l=3u ng=1 as=0.81p ad=0.81p ps=6.18u pd=6.18u $ 5.6 canceller currents, long against dibl

* output diode and copies
xout sum sum vdd vdd sg13_lv_pmos w=1.1u l=2.25u ng=1 as=0.319p ad=0.319p ps=2.78u pd=2.78u $ 2.5 um2, small for the diode pole; the copies run 0.6% to 1.6% high from their drain voltage
xzl zl sum vdd vdd sg13_lv_pmos w=1.1u l=2.25u ng=1 as=0.319p ad=0.319p ps=2.78u pd=2.78u $ matched to the diode
xzbr zbr sum vdd vdd sg13_lv_pmos w=1.1u l=2.25u ng=1 as=0.319p ad=0.319p ps=2.78u pd=2.78u $ same device as the diode
xzhp zhp sum vdd vdd sg13_lv_pmos w=1.1u l=2.25u ng=1 as=0.319p ad=0.319p ps=2.78u pd=2.78u $ same device as the diode
xzap zap sum vdd vdd sg13_lv_pmos w=1.1u l=2.25u ng=1 as=0.319p ad=0.319p ps=2.78u pd=2.78u $ same device as the diode
xzacl zacl sum vdd vdd sg13_lv_pmos w=1.1u l=2.25u ng=1 as=0.319p ad=0.319p ps=2.78u pd=2.78u $ the canceller's sense, same device as the diode

* bias cancellers
xczl zllow nref vss vss sg13_lv_nmos w=0.2u l=64u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u $ half sink unit, the diode bias
xczlcas zl ncas zllow vss sg13_lv_nmos w=0.7u l=3u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u $ near the sum cascode's density at the half unit's real current
xczbr zbrlow nref vss vss sg13_lv_nmos w=0.2u l=64u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u $ half sink unit
xczbrcas zbr ncas zbrlow vss sg13_lv_nmos w=0.7u l=3u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u $ same device
xczhp zhplow nref vss vss sg13_lv_nmos w=0.2u l=64u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u $ half sink unit
xczhpcas zhp ncas zhplow vss sg13_lv_nmos w=0.7u l=3u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u $ same device
xczap zaplow nref vss vss sg13_lv_nmos w=0.2u l=64u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u $ half sink unit
xczapcas zap ncas zaplow vss sg13_lv_nmos w=0.7u l=3u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u $ same device
xczacl zhalflow nref vss vss sg13_lv_nmos w=0.2u l=64u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u $ half sink unit for the canceller's reference
xczaclcas zhalf ncas zhalflow vss sg13_lv_nmos w=0.7u l=3u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u $ same device

* wire loads
xw_iin iin vss cparasitic c=5f
xw_turn turn vss cparasitic c=3f
xw_sum sum vss cparasitic c=8f
xw_nref nref vss cparasitic c=15f
xw_ncas ncas vss cparasitic c=10f
xw_fb fb vss cparasitic c=5f
.ends dido_docf_cg

.subckt dido_docf vdd vss iin fb zl zbr zhp zap zacl zhalf zovl
xreg vdd vss iin fb gate dido_docf_reg
xcg vdd vss iin fb gate zl zbr zhp zap zacl zhalf zovl dido_docf_cg
.ends dido_docf
