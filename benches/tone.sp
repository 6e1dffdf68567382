dido_biquad five outputs for two tones at f0/2 and 2 f0, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

.param rng_level={vdd} imean=20n amp=10n fa=50k fb=200k
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {rng_level}
vsense vaux src 0
ipd src iin dc {imean} ac 1
ita src iin dc 0 sin(0 {amp} {fa})
itb src iin dc 0 sin(0 {amp} {fb})
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed

.control
save v(s_lp) v(s_bp) v(s_hp) v(s_br) v(s_ap) i(vsense) v(xtb.xdut.n1) v(xtb.xdut.n2) v(xtb.xdut.vcm)
set wr_singlescale
set wr_vecnames
foreach high 1 0
  set range = hi
  if $high = 0
    set range = lo
    alterparam rng_level = 0
    alterparam imean = 3n
    alterparam amp = 1n
    reset
  end

  op
  let op_n1_mv = 1000*(v(xtb.xdut.n1)-v(xtb.xdut.vcm))
  let op_n2_mv = 1000*(v(xtb.xdut.n2)-v(xtb.xdut.vcm))
  echo "op_n1_mv = $&op_n1_mv"
  echo "op_n2_mv = $&op_n2_mv"

  * f0 of this run sets the tones, the comparison takes f0 and Q from the same file
  ac dec 200 10 10meg
  wrdata tone_ac_{$range}.txt v(s_lp) v(s_bp) v(s_hp) v(s_br) v(s_ap)
  meas ac bpmax max vm(s_bp)
  let edge = bpmax/sqrt(2)
  meas ac flo when vm(s_bp)=$&edge rise=1
  meas ac fhi when vm(s_bp)=$&edge fall=1
  let fa_run = sqrt(flo*fhi)/2
  let fb_run = 4*fa_run
  let step = 1/(200*fa_run)
  let stop = 20/fa_run
  set fa_val = "$&fa_run"
  set fb_val = "$&fb_run"
  set step_val = "$&step"
  set stop_val = "$&stop"
  alterparam fa = $fa_val
  alterparam fb = $fb_val
  reset

  tran $step_val $stop_val 0 $step_val
  linearize v(s_lp) v(s_bp) v(s_hp) v(s_br) v(s_ap) i(vsense)
  let i_in = i(vsense)
  let fa = 0*time + $fa_val
  let fb = 0*time + $fb_val
  wrdata tone_tr_{$range}.txt i_in v(s_lp) v(s_bp) v(s_hp) v(s_br) v(s_ap) fa fb
end
.endc
.end
