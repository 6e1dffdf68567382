dido_biquad band-pass output noise with the canceller on, 100 kHz range
.include ../cells/dido_biquad.sp
.include fixture.sp

.param imean=300n
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {vdd}
ipd vaux iin dc {imean} ac 1
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed acl_level={vdd}

* ten times the row mean, then the largest mean, whose figure is printed beside the row's
.control
foreach mean 300n 2u
  alterparam imean = $mean
  reset
  op
  let op_n1_mv = 1000*(v(xtb.xdut.n1)-v(xtb.xdut.vcm))
  let op_n2_mv = 1000*(v(xtb.xdut.n2)-v(xtb.xdut.vcm))
  echo "op_n1_mv = $&op_n1_mv"
  echo "op_n2_mv = $&op_n2_mv"

  * a missing sense reads zero noise, so the band-pass gain is checked first
  ac lin 1 100k 100k
  let sense = mag(v(s_bp))
  if sense > 0.3
    noise v(s_bp) ipd dec 50 1k 1meg
    setplot noise2
    let noise_na = onoise_total*1e9
    if $mean = 2u
      echo "bp_2u_na = $&noise_na"
    else
      echo "bp_na = $&noise_na"
    end
  else
    echo "noise: band-pass gain $&sense at 100 kHz, no current sense"
  end
  destroy all
end
.endc
.end
