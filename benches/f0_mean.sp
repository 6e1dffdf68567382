dido_biquad band-pass f0 against the mean photocurrent, both ranges, canceller off and on
.include ../cells/dido_biquad.sp
.include fixture.sp

.param rng_on=1 imean=30n acl_on=0
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {rng_on*vdd}
ipd vaux iin dc {imean} ac 1
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed acl_level={acl_on*vdd}

.control
set wr_singlescale
set wr_vecnames

* the means next to each range's row mean (30 nA and 3 nA) give the slope there; with the
* canceller on, the means reach the largest that it holds
foreach acl 0 1
  set mode = mean
  if $acl = 1
    set mode = acl
  end
  foreach high 1 0
    set range = hi
    set means = ( 10 20 30 40 60 100 )
    if $acl = 1
      set means = ( 10 30 60 100 300 1000 2000 )
    end
    alterparam rng_on = 1
    if $high = 0
      set range = lo
      alterparam rng_on = 0
      set means = ( 1 2 3 4 5 10 )
      if $acl = 1
        set means = ( 1 3 6 10 30 100 200 )
      end
    end
    foreach mean $means
      alterparam acl_on = $acl
      alterparam imean = {$mean}n
      reset
      save v(s_bp) v(xtb.xdut.n1) v(xtb.xdut.n2) v(xtb.xdut.vcm)
      op
      let op_n1_mv = 1000*(v(xtb.xdut.n1)-v(xtb.xdut.vcm))
      let op_n2_mv = 1000*(v(xtb.xdut.n2)-v(xtb.xdut.vcm))
      echo "op_{$mode}_{$range}_{$mean}na_n1_mv = $&op_n1_mv"
      echo "op_{$mode}_{$range}_{$mean}na_n2_mv = $&op_n2_mv"

      * same sweep as the ac_hi and ac_lo decks, so the row means give their f0
      ac dec 200 10 10meg
      wrdata f0_{$mode}_{$range}_{$mean}.txt v(s_bp)
      destroy all
    end
  end
end
.endc
.end
