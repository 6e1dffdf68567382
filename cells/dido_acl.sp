* dido_acl

.subckt dido_acl vdd vss acl rng iin zacl zhalf zovl nb2 nbc integ ctl lp br ap

* enable and range
xinvap aclb acl vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ logic inverter
xinvan aclb acl vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ logic inverter
xinvrp rngb rng vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ logic inverter
xinvrn rngb rng vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ logic inverter

* sense branch
* zacl is the follower's copy of its output diode, half a sink unit plus the current that the
* loop carries. The diode's 100 units scale it down to a hundredth on the integrating node, as the
* reference diode's 100 units do with the reference, so the half units cancel exactly.
* Every mirror of the canceller is a thick-oxide device. The low-voltage devices carry a few
* nanoamps a square at a vgs of zero, so a diode of many units sat near zero vgs, out of
* saturation, and its copies ran several times high.
xsens zacl acl sense vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ switch, opens the follower's copy when off
xda sense sense vss vss sg13_hv_nmos w=200u l=4u ng=100 as=29p ad=29p ps=258u pd=258u $ 100 units of 2 um by 4 um
xnx integ sense vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ one unit

* reference branch
* The follower's half sink unit (zhalf) and the pedestal, a sixth of an OTA2 tail, which follows
* the tail over the ranges and temperature. A pedestal of 35 nA kept the sink off at the rows'
* means of 30 nA and 3 nA, but it cost 0.4% more fall of f0 towards the largest mean at ff and
* 70 C, so the pedestal sits at the row mean and the sink takes a few nA there.
xdb ref ref vdd vdd sg13_hv_pmos w=200u l=4u ng=100 as=29p ad=29p ps=258u pd=258u $ 100 units of 2 um by 4 um
xpy integ ref vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ one unit
xrefsw zhalf aclb ref vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ switch
xpedtc zhalf nbc pedt vss sg13_lv_nmos w=0.32u l=1u ng=1 as=0.093p ad=0.093p ps=1.22u pd=1.22u $ tail cascode at the unit's share
xpedtu pedt nb2 vss vss sg13_lv_nmos w=0.64u l=16u ng=1 as=0.186p ad=0.186p ps=1.86u pd=1.86u $ tail unit at a sixth, 29.6 nA

* overload
* While a light step overloads the follower, its clamp takes the excess and the sense copy sits
* at the follower's limit, so the integrator would slew on a hundredth of the follower's headroom
* and take several milliseconds. The clamp's twin feeds a diode, whose copy at a third outruns half
* the reference current once the excess passes about 0.2 uA (20 nA in the 10 kHz range). The
* detector's node then falls and a fifth of an OTA2 tail discharges the integrator through a
* thick-oxide switch. That current follows the range and bounds the overshoot once the sink has
* caught up. In normal operation the twin is off, the copy only leaks, and the switch is off.
xovsw zovl acl ovl vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ switch, thick oxide, so that with acl low the twin's drain floats at the pin instead of leaking it away
xdo ovl ovl vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ low vgs, below the pin less the twin's drop
xnb ovla ovl vss vss sg13_lv_nmos w=0.4u l=5u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u $ a third of the diode, long against its leak at ff and 70 C
xpa ovla ref vdd vdd sg13_hv_pmos w=100u l=4u ng=50 as=14.5p ad=14.5p ps=129u pd=129u $ half the reference, 26 nA and 2.6 nA
xcovl ovla vss cap_cmim w=8.2u l=8.2u $ 0.1 pF, a slow edge; without it the inverter chattered as the overload ended and the transient stopped
xovip ovlbp ovla vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nor gate of ovla and aclb
xovep ovlb aclb ovlbp vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ nor gate, keeps the dump off with acl low
xovin ovlb ovla vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ nor gate
xoven ovlb aclb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u $ nor gate
xdump integ ovlb dumpc vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ switch, thick oxide for no leak into the integrator
xdumptc dumpc nbc dumpt vss sg13_lv_nmos w=0.39u l=1u ng=1 as=0.113p ad=0.113p ps=1.36u pd=1.36u $ tail cascode at a fifth
xdumptu dumpt nb2 vss vss sg13_lv_nmos w=0.78u l=16u ng=1 as=0.226p ad=0.226p ps=2.14u pd=2.14u $ tail unit at a fifth, 3.6 V/ms on the integrator in the 100 kHz range

* integrator
* The capacitor sits on vdd, so that the control device starts off at power-up.
xcint vdd integ cap_cmim w=82u l=82u $ 10 pF
xoff integ acl vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds the integrator at vdd when off, long for a leak well below the 40 pA it integrates

* control
* The source resistor sets the gain at the largest mean, 100 kOhm in the 100 kHz range and about twelve
* times that in the 10 kHz range, so that the servo's unity gain follows f0.
xradd vdd csrc vss rhigh w=0.5u l=362u $ 1.07 MOhm
xrsw csrc rngb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ shorts the added resistor in the 100 kHz range
xrhi csrc cs vss rhigh w=0.5u l=33.8u $ 100 kOhm, 0.2 V at 2 uA
xpc dn ctl cs vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u $ thin oxide for headroom at 1.08 V, where a thick-oxide device left the integrator at 36 mV; short, because its gate leak into the integrator moved the loop's mean by 1% of f0 at ff and 70 C at 20 um2

* sink and restoring copies
* The sink and its mirrors are thick-oxide devices. A low-voltage nmos with its gate at vss leaks
* about 11 nA a square at ff and 70 C, several times the 10 kHz range's full scale, into a pin
* where the specified circuit must see nothing.
xdn dn dn vss vss sg13_hv_nmos w=40u l=2u ng=4 as=5.8p ad=5.8p ps=44u pd=44u $ 2 uA near 0.7 V at ss and 0 C
xdnoff dn aclb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds the sink off
xnsw iin acl nsd vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ switch, its small drain keeps the sink's junction leak off the pin
xns nsd dn vss vss sg13_hv_nmos w=40u l=2u ng=4 as=5.8p ad=5.8p ps=44u pd=44u $ sink, as the diode
xnr pd dn vss vss sg13_hv_nmos w=40u l=2u ng=4 as=5.8p ad=5.8p ps=44u pd=44u $ replica, as the diode
xpd pd pd vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=5.8p ad=5.8p ps=44u pd=44u $ restoring diode
xpdoff pd acl vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds the copies off
xplp lp pd vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=5.8p ad=5.8p ps=44u pd=44u $ restores the mean at lp
xpbr br pd vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=5.8p ad=5.8p ps=44u pd=44u $ restores the mean at br
xpap ap pd vdd vdd sg13_hv_pmos w=40u l=2u ng=4 as=5.8p ad=5.8p ps=44u pd=44u $ restores the mean at ap

* wire loads
xw_integ integ vss cparasitic c=5f
xw_sense sense vss cparasitic c=5f
xw_ref ref vss cparasitic c=5f
xw_dn dn vss cparasitic c=10f
xw_pd pd vss cparasitic c=10f
.ends dido_acl
