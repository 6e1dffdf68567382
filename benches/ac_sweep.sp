* ac sweep of the five outputs for the ac_hi, ac_lo and ac_hi_10p decks, which set rng_level, imean and pd_cap

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {rng_level}
ipd vaux iin dc {imean} ac 1
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed cpd={pd_cap}

.control
save v(s_lp) v(s_bp) v(s_hp) v(s_br) v(s_ap) v(xtb.xdut.n1) v(xtb.xdut.n2) v(xtb.xdut.vcm)
op
let op_n1_mv = 1000*(v(xtb.xdut.n1)-v(xtb.xdut.vcm))
let op_n2_mv = 1000*(v(xtb.xdut.n2)-v(xtb.xdut.vcm))
echo "op_n1_mv = $&op_n1_mv"
echo "op_n2_mv = $&op_n2_mv"

ac dec 200 10 10meg
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(s_lp) v(s_bp) v(s_hp) v(s_br) v(s_ap)
.endc
