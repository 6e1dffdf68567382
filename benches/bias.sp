* dido_bias testbench
.include ../cells/dido_biquad.sp

* supplies, reference and range select
vdd vdd 0 {vdd}
vload vload 0 {vdd}
bref 0 iref i=100n*(temper+273.15)/300.15
rref iref 0 1g
vrng rng_drive 0 pwl(0 0 30u 0 30.01u {vdd} 80u {vdd} 80.01u 0)
rrng rng_drive rng 1k

xdut vdd 0 iref rng vcm nb1 nb2 nbc pc pco fb dido_bias

* tails on nb1, the first one measured
vtail1 vload pair1 0
xpair1 pair1 vcm tail1 0 sg13_lv_nmos w=20u l=2u ng=1 as=5.8p ad=5.8p ps=40.58u pd=40.58u $ pair stand-in
xtc1 tail1 nbc tu1 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ tc
xtu1 tu1 nb1 0 0 sg13_lv_nmos w=4u l=16u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tu
xpair1b vload vcm tail1b 0 sg13_lv_nmos w=20u l=2u ng=1 as=5.8p ad=5.8p ps=40.58u pd=40.58u $ pair stand-in
xtc1b tail1b nbc tu1b 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ tc
xtu1b tu1b nb1 0 0 sg13_lv_nmos w=4u l=16u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tu

* tails on nb2, the first one measured
vtail2 vload pair2 0
xpair2 pair2 vcm tail2 0 sg13_lv_nmos w=20u l=2u ng=1 as=5.8p ad=5.8p ps=40.58u pd=40.58u $ pair stand-in
xtc2 tail2 nbc tu2 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ tc
xtu2 tu2 nb2 0 0 sg13_lv_nmos w=4u l=16u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ tu
xpair2b vload vcm tail2b 0 sg13_lv_nmos w=40u l=2u ng=2 as=11.6p ad=11.6p ps=81.16u pd=81.16u $ two pair stand-ins
xtc2b tail2b nbc tu2b 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ two tc
xtu2b tu2b nb2 0 0 sg13_lv_nmos w=8u l=16u ng=4 as=2.32p ad=2.32p ps=17.16u pd=17.16u $ two tu

* loop copy cascode at half the measured tail current, one measured and five as gate load
fpcu vload pcu_source vtail1 0.5
xpcu pcu_drain pc pcu_source vload sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ pcu
fpcu_load vload pcu_load_source vtail1 2.5
xpcu_load pcu_drain pc pcu_load_source vload sg13_lv_pmos w=20u l=1u ng=5 as=5.8p ad=5.8p ps=41.16u pd=41.16u $ 5 pcu
vpcu_drain pcu_drain 0 0.6

* output copy cascodes as gate load on pco
fpco_load vload pco_load_source vtail1 9
xpco_load pco_drain pco pco_load_source vload sg13_lv_pmos w=28u l=1u ng=9 as=8.12p ad=8.12p ps=57.16u pd=57.16u $ 5 of 4 um and 4 of 2 um
vpco_drain pco_drain 0 0.6

* follower diode on fb
xfb fb_diode fb_diode vload vload sg13_lv_pmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ follower diode
vfb fb_diode fb 0

* wire loads
xw_nb1 nb1 0 cparasitic c=10f
xw_nb2 nb2 0 cparasitic c=10f
xw_nbc nbc 0 cparasitic c=10f
xw_pc pc 0 cparasitic c=10f
xw_pco pco 0 cparasitic c=10f
xw_fb fb 0 cparasitic c=10f
xw_vcm vcm 0 cparasitic c=15f

.control
save i(vdd) i(vtail1) i(vtail2) i(vfb) v(vcm) v(tu1) v(pcu_source) v(vload)
tran 10n 130u 0 20n

* settled values, 10 kHz range before the step, 100 kHz range after it
meas tran it1_lo avg i(vtail1) from=25u to=30u
meas tran it1_hi avg i(vtail1) from=75u to=80u
meas tran it1_end avg i(vtail1) from=125u to=130u
meas tran it2_lo avg i(vtail2) from=25u to=30u
meas tran it2_hi avg i(vtail2) from=75u to=80u
meas tran it2_end avg i(vtail2) from=125u to=130u
meas tran ifb_lo avg i(vfb) from=25u to=30u
meas tran ifb_hi avg i(vfb) from=75u to=80u
meas tran ifb_end avg i(vfb) from=125u to=130u
meas tran idd_lo avg i(vdd) from=25u to=30u
meas tran idd_hi avg i(vdd) from=75u to=80u
meas tran vcm_lo avg v(vcm) from=25u to=30u
meas tran vcm_hi avg v(vcm) from=75u to=80u
meas tran tu_lo avg v(tu1) from=25u to=30u
meas tran tu_hi avg v(tu1) from=75u to=80u
meas tran pcu_lo avg v(pcu_source) from=25u to=30u
meas tran pcu_hi avg v(pcu_source) from=75u to=80u

* settling: last time a current sits outside 1% of its final value
let up = (time gt 30u) * (time lt 80u)
let down = (time gt 80u)
let tail_out_up = (abs(i(vtail1)/it1_hi - 1) gt 0.01) + (abs(i(vtail2)/it2_hi - 1) gt 0.01)
let tail_out_down = (abs(i(vtail1)/it1_end - 1) gt 0.01) + (abs(i(vtail2)/it2_end - 1) gt 0.01)
let fb_out_up = abs(i(vfb)/ifb_hi - 1) gt 0.01
let fb_out_down = abs(i(vfb)/ifb_end - 1) gt 0.01
let settle_up = vecmax(up * (tail_out_up gt 0) * time) - 30u
let settle_down = vecmax(down * (tail_out_down gt 0) * time) - 80u
let fb_settle_up = vecmax(up * fb_out_up * time) - 30u
let fb_settle_down = vecmax(down * fb_out_down * time) - 80u

let it_nb1_hi_na = it1_hi * 1e9
let it_nb1_lo_na = it1_lo * 1e9
let it_nb2_hi_na = it2_hi * 1e9
let it_nb2_lo_na = it2_lo * 1e9
let tail_ratio_nb1 = it1_hi / it1_lo
let tail_ratio_nb2 = it2_hi / it2_lo
let fb_hi_na = ifb_hi * 1e9
let fb_lo_na = ifb_lo * 1e9
let vcm_hi_mv = vcm_hi * 1e3
let vcm_lo_mv = vcm_lo * 1e3
let vcm_step_mv = (vcm_hi - vcm_lo) * 1e3
let tu_drain_hi_mv = tu_hi * 1e3
let tu_drain_lo_mv = tu_lo * 1e3
let pcu_margin_hi_mv = (v(vload)[0] - pcu_hi) * 1e3
let pcu_margin_lo_mv = (v(vload)[0] - pcu_lo) * 1e3
let idd_hi_ua = -idd_hi * 1e6
let idd_lo_ua = -idd_lo * 1e6
let settle_up_us = settle_up * 1e6
let settle_down_us = settle_down * 1e6
let fb_settle_up_us = max(fb_settle_up, 0) * 1e6
let fb_settle_down_us = max(fb_settle_down, 0) * 1e6

echo "it_nb1_hi_na = $&it_nb1_hi_na"
echo "it_nb1_lo_na = $&it_nb1_lo_na"
echo "it_nb2_hi_na = $&it_nb2_hi_na"
echo "it_nb2_lo_na = $&it_nb2_lo_na"
echo "tail_ratio_nb1 = $&tail_ratio_nb1"
echo "tail_ratio_nb2 = $&tail_ratio_nb2"
echo "fb_hi_na = $&fb_hi_na"
echo "fb_lo_na = $&fb_lo_na"
echo "vcm_hi_mv = $&vcm_hi_mv"
echo "vcm_lo_mv = $&vcm_lo_mv"
echo "vcm_step_mv = $&vcm_step_mv"
echo "tu_drain_hi_mv = $&tu_drain_hi_mv"
echo "tu_drain_lo_mv = $&tu_drain_lo_mv"
echo "pcu_margin_hi_mv = $&pcu_margin_hi_mv"
echo "pcu_margin_lo_mv = $&pcu_margin_lo_mv"
echo "idd_hi_ua = $&idd_hi_ua"
echo "idd_lo_ua = $&idd_lo_ua"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "fb_settle_up_us = $&fb_settle_up_us"
echo "fb_settle_down_us = $&fb_settle_down_us"
.endc
.end
