dido_biquad band-pass f0 and Q with the canceller on, at three means in each range
.include ../cells/dido_biquad.sp
.include fixture.sp

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {vdd}
ipd vaux iin dc 30n ac 1
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed acl_level={vdd}

* each range's row mean, ten times it and the largest mean that the canceller holds
.control
save v(s_lp) v(s_bp) v(iin) v(xtb.xdut.n1) v(xtb.xdut.n2) v(xtb.xdut.vcm) v(xtb.xdut.integ)
set wr_singlescale
set wr_vecnames
set means = ( 30 300 2000 )
foreach high 1 0
  set range = hi
  if $high = 0
    set range = lo
    alter vrng dc = 0
    set means = ( 3 30 200 )
  end
  set first = 1
  foreach mean $means
    alter ipd dc = {$mean}n
    op
    let op_n1_mv = 1000*(v(xtb.xdut.n1)-v(xtb.xdut.vcm))
    let op_n2_mv = 1000*(v(xtb.xdut.n2)-v(xtb.xdut.vcm))
    let pin_v = v(iin)
    if $first = 1
      set pin_row = "$&pin_v"
      set first = 0
    end
    let pin_shift_mv = 1000*(pin_v - $pin_row)
    echo "pin_shift_mv = $&pin_shift_mv"
    let integ_v = v(xtb.xdut.integ)
    echo "op_n1_mv = $&op_n1_mv"
    echo "op_n2_mv = $&op_n2_mv"
    echo "pin_{$range}_{$mean}na_v = $&pin_v"
    echo "integ_{$range}_{$mean}na_v = $&integ_v"
    ac dec 200 10 10meg
    wrdata acl_{$range}_{$mean}.txt v(s_bp) v(s_lp)
  end
end
.endc
.end
