dido_biquad supply of the canceller, on at each range's row mean and off, and its whole block at the largest mean
.include ../cells/dido_biquad.sp
.include fixture.sp

.param rng_level={vdd} imean=30n acl_on={vdd}
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {rng_level}
ipd vaux iin dc {imean}
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed acl_level={acl_on}

* vprobe_acl is put into the top level by tools/idd_blocks.py. At the row mean the sink and its
* restoring copies carry almost nothing, so the probe reads the canceller's own supply.
.control
foreach high 1 0
  set range = hi
  set step = 1u
  set stop = 200u
  let from = 100u
  set row = 30n
  set large = 2u
  if $high = 0
    set range = lo
    set step = 10u
    set stop = 2m
    let from = 1m
    set row = 3n
    set large = 0.2u
    alterparam rng_level = 0
  end
  foreach state 1 0 2
    alterparam acl_on = {vdd}
    alterparam imean = $row
    if $state = 0
      alterparam acl_on = 0
    end
    if $state = 2
      alterparam imean = $large
    end
    reset
    save i(v.xtb.xdut.vprobe_acl)
    tran $step $stop
    meas tran acl avg i(v.xtb.xdut.vprobe_acl) from=$&from to=$stop
    let acl_ua = 1e6*acl
    let acl_na = 1e9*acl
    if $state = 1
      echo "own_{$range}_ua = $&acl_ua"
    end
    if $state = 0
      echo "off_{$range}_na = $&acl_na"
    end
    if $state = 2
      echo "large_{$range}_ua = $&acl_ua"
    end
  end
end
.endc
.end
