dido_biquad band-pass distortion with the canceller on the largest mean, full-scale tone at f0, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

.param ftone=100k ipeak=30n rng_level={vdd} imean=2u
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {rng_level}
ipd vaux iin dc {imean} ac 1
itone vaux iin dc 0 sin(0 {ipeak} {ftone})
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed acl_level={vdd}

.control
save v(s_bp) v(iin)
set wr_singlescale
set wr_vecnames
foreach high 1 0
  set range = hi
  set fstart = 10k
  set fstop = 1meg
  if $high = 0
    set range = lo
    set fstart = 1k
    set fstop = 100k
    alterparam rng_level = 0
    alterparam imean = 0.2u
    alterparam ipeak = 3n
    reset
  end

  * f0 of this run from the band-pass -3 dB points
  ac dec 100 $fstart $fstop
  meas ac bpmax max vm(s_bp)
  let edge = bpmax/sqrt(2)
  meas ac flo when vm(s_bp)=$&edge rise=1
  meas ac fhi when vm(s_bp)=$&edge fall=1
  let f0 = sqrt(flo*fhi)
  let step = 1/(200*f0)
  let stop = 15/f0
  set f0_run = "$&f0"
  set step_run = "$&step"
  set stop_run = "$&stop"

  alterparam ftone = $f0_run
  reset
  tran $step_run $stop_run 0 $step_run
  meas tran pin_max max v(iin)
  echo "pin_{$range}_max_v = $&pin_max"
  linearize v(s_bp)
  let ftone = 0*time + $f0_run
  wrdata thd_{$range}.txt v(s_bp) ftone
end
.endc
.end
