* dido_core loop bench
.include ../cells/dido_biquad.sp

.param rng=1
.param ithi=192n
.param itail={rng > 0.5 ? ithi : ithi/10.3}
.param gmstep=1
.param vcmdc=0.57

* bench biases
* The tail gates come from a clamped ideal amplifier, because a tu diode under
* its tc cascode cannot hold the tu drain at 0.2 V while tu's vgs is below that.
vsb vb 0 {vdd}
vcm vcm 0 {vcmdc}
vxr xr 0 0.6
ib1 vb x1 {itail*gmstep}
xrc1 x1 nbc r1 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xru1 r1 nb1 0 0 sg13_lv_nmos w=4u l=16u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u
bnb1 nb1 0 v=max(0.05, min(0.7, 0.4 + 20*(v(x1)-v(xr))))
ib2 vb x2 {itail}
xrc2 x2 nbc r2 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xru2 r2 nb2 0 0 sg13_lv_nmos w=4u l=16u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u
bnb2 nb2 0 v=max(0.05, min(0.7, 0.4 + 20*(v(x2)-v(xr))))
ibc vb nbc {itail}
xrbc nbc nbc sbc 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
vbc sbc 0 0.2
ipc pc 0 {itail/2}
xrpc pc pc spc vb sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
vpc vb spc 0.2
inc vb nc {itail/2}
xrnc nc nc snc 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
vnc snc 0 0.2

* follower stand-in
iin 0 n1 dc 0 ac 1

vsd vdd 0 {vdd}
xcore vdd 0 n1 n2 n2 vcm nb1 nb2 nbc pc nc lp bp br hp ap dido_core

* next stages
rlp lp rlp 10k noisy=0
clp lp 0 0.5p
vslp rlp 0 {vdd/2}
rbp bp rbp 10k noisy=0
cbp bp 0 0.5p
vsbp rbp 0 {vdd/2}
rbr br rbr 10k noisy=0
cbr br 0 0.5p
vsbr rbr 0 {vdd/2}
rhp hp rhp 10k noisy=0
chp hp 0 0.5p
vshp rhp 0 {vdd/2}
rap ap rap 10k noisy=0
cap ap 0 0.5p
vsap rap 0 {vdd/2}

.control
let fzero = vector(2)
let fzero[0] = 100e3
let fzero[1] = 10e3
let index = 0
foreach range hi lo step
  if index = 1
    alterparam rng=0
    reset
  end
  if index = 2
    alterparam rng=1
    alterparam gmstep=1.44
    reset
  end
  let fx = fzero[0]
  if index = 1
    let fx = fzero[1]
  end
  let fstart = fx/100
  let fstop = fx*10

  op
  let dn1 = (v(n1)-v(vcm))*1e3
  let dn2 = (v(n2)-v(vcm))*1e3
  if index < 2
    echo "op_n1_{$range}_mv = $&dn1"
    echo "op_n2_{$range}_mv = $&dn2"
  end
  if index = 0
    echo "op_n1_mv = $&dn1"
    echo "op_n2_mv = $&dn2"
  end

  * f0 at the band-pass peak, Q from its -3 dB width
  ac dec 400 $&fstart $&fstop
  let mbp = mag(i(vsbp))
  let slope = deriv(mbp)
  meas ac peak max mbp
  meas ac fpeak when slope=0 cross=1
  let edge = peak/sqrt(2)
  meas ac flow when mbp=edge rise=1
  meas ac fhigh when mbp=edge fall=1
  let q = fpeak/(fhigh-flow)
  let f0k = fpeak/1e3
  if index = 0
    set f0hi = "$&f0k"
  end
  if index < 2
    echo "f0_{$range}_khz = $&f0k"
    echo "q_{$range} = $&q"
    echo "bp_peak_{$range} = $&peak"
  end
  if index = 1
    let ratio = $f0hi/f0k
    echo "f0_ratio = $&ratio"
  end
  if index = 2
    let change = 100*(f0k/$f0hi - 1)
    echo "f0_step_khz = $&f0k"
    echo "f0_step_pct = $&change"
    echo "q_step = $&q"
  end
  let index = index + 1
end
.endc
.end
