dido_biquad band-pass f0 against the mean photocurrent, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {vdd}
ipd vaux iin dc 30n ac 1
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed

.control
save v(s_bp) v(xtb.xdut.n1) v(xtb.xdut.n2) v(xtb.xdut.vcm)
set wr_singlescale
set wr_vecnames

* the means next to each range's row mean (30 nA and 3 nA) give the slope there
set means = ( 10 20 30 40 60 100 )
foreach high 1 0
  set range = hi
  if $high = 0
    set range = lo
    alter vrng dc = 0
    set means = ( 1 2 3 4 5 10 )
  end
  foreach mean $means
    alter ipd dc = {$mean}n
    op
    let op_n1_mv = 1000*(v(xtb.xdut.n1)-v(xtb.xdut.vcm))
    let op_n2_mv = 1000*(v(xtb.xdut.n2)-v(xtb.xdut.vcm))
    echo "op_n1_mv = $&op_n1_mv"
    echo "op_n2_mv = $&op_n2_mv"
    echo "op_n2_{$range}_{$mean}na_mv = $&op_n2_mv"

    * same sweep as the ac_hi and ac_lo decks, so the row means give their f0
    ac dec 200 10 10meg
    wrdata f0_mean_{$range}_{$mean}.txt v(s_bp)
  end
end
.endc
.end
