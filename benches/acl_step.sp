dido_biquad light step under the canceller, from the pedestal to the largest mean with the full-scale tone at f0, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

* The mean sits at the row mean, then steps within 1 us (10 us in the 10 kHz range) to the
* largest mean that the canceller holds. The band-pass amplitude is judged against its own at the end of the record.
.param rng_level={vdd} imean=30n ilarge=2u ipeak=30n ftone=100k tstep=200u trise=1u
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {rng_level}
ipd vaux iin pwl(0 {imean} {tstep} {imean} {tstep+trise} {ilarge})
itone vaux iin dc 0 sin(0 {ipeak} {ftone})
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed acl_level={vdd}

.control
set wr_singlescale
set wr_vecnames
foreach high 1 0
  set range = hi
  set step = 0.1u
  set stop = 2.4m
  let t_step = 200u
  let f_tone = 100k
  if $high = 0
    set range = lo
    set step = 1u
    set stop = 24m
    let t_step = 2m
    let f_tone = 10k
    alterparam rng_level = 0
    alterparam imean = 3n
    alterparam ilarge = 0.2u
    alterparam ipeak = 3n
    alterparam ftone = 10k
    alterparam tstep = 2m
    alterparam trise = 10u
    reset
  end
  save v(s_bp) v(iin) @n.xtb.xdut.xacl.xns.nsg13_hv_nmos[ids]
  tran $step $stop 0 $step
  meas tran pin_max max v(iin)
  echo "pin_{$range}_max_v = $&pin_max"
  linearize v(s_bp) @n.xtb.xdut.xacl.xns.nsg13_hv_nmos[ids]
  let tstep = 0*time + t_step
  let ftone = 0*time + f_tone
  let sink = @n.xtb.xdut.xacl.xns.nsg13_hv_nmos[ids]
  wrdata settle_{$range}.txt v(s_bp) tstep ftone sink
end
.endc
.end
