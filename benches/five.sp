dido_biquad five outputs against their transfer functions, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {vdd}
ipd vaux iin dc 30n ac 1
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed

.control
save v(s_lp) v(s_bp) v(s_hp) v(s_br) v(s_ap) v(xtb.xdut.n1) v(xtb.xdut.n2) v(xtb.xdut.vcm)
set wr_singlescale
set wr_vecnames
set start = 100
set stop = 10meg
foreach high 1 0
  set range = hi
  if $high = 0
    set range = lo
    alter vrng dc = 0
    alter ipd dc = 3n
    set start = 10
    set stop = 1meg
  end

  op
  let op_n1_mv = 1000*(v(xtb.xdut.n1)-v(xtb.xdut.vcm))
  let op_n2_mv = 1000*(v(xtb.xdut.n2)-v(xtb.xdut.vcm))
  echo "op_n1_mv = $&op_n1_mv"
  echo "op_n2_mv = $&op_n2_mv"

  ac dec 200 $start $stop
  wrdata five_{$range}.txt v(s_lp) v(s_bp) v(s_hp) v(s_br) v(s_ap)
end
.endc
.end
