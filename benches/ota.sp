* dido_ota1 and dido_ota2 small-signal bench
.include ../cells/dido_biquad.sp

.param rng=1
.param ithi=192n
.param itail={rng > 0.5 ? ithi : ithi/10.3}
.param vcmdc=0.57

* bench biases
* The tail gates come from a clamped ideal amplifier, because a tu diode under
* its tc cascode cannot hold the tu drain at 0.2 V while tu's vgs is below that.
vsb vb 0 {vdd}
vcm vcm 0 {vcmdc}
vxr xr 0 0.6
ib1 vb x1 {itail}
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
ipl pc 0 {itail/2}
xrpd pmid pmid vb vb sg13_lv_pmos w=18u l=2u ng=1 as=5.22p ad=5.22p ps=36.58u pd=36.58u
xrpl pc pc pmid vb sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
ipco pco 0 {itail/2}
xrpod omid omid vb vb sg13_lv_pmos w=3u l=1.5u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xrpco pco pco omid vb sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
bvt vt 0 v={8.617333e-5*(temper+273.15)}

* ota1 with n1 driven
vsa vdda 0 {vdd}
vin1 a_n1 0 dc {vcmdc} ac 1
vh2 a_n2 0 {vcmdc}
va_bp a_bp 0 {vdd/2}
va_br a_br 0 {vdd/2}
va_hp a_hp 0 {vdd/2}
va_ap a_ap 0 {vdd/2}
xa vdda 0 a_n1 a_n2 vcm nb1 nb2 nbc pc pco a_bp a_br a_hp a_ap dido_ota1

* ota2 with n2 driven
vsc vddc 0 {vdd}
vin2 c_n2 0 dc {vcmdc} ac 1
vh1 c_n1 0 {vcmdc}
vc_lp c_lp 0 {vdd/2}
vc_hp c_hp 0 {vdd/2}
xc vddc 0 c_n2 c_n1 vcm nb2 nbc pc pco c_lp c_hp dido_ota2

.control
let fzero = vector(2)
let fzero[0] = 100e3
let fzero[1] = 10e3
let index = 0
foreach range hi lo
  if index = 1
    alterparam rng=0
    reset
  end
  let f0 = fzero[index]

  op
  let ut = v(vt)
  let tailnode = v(xa.xpd.s)
  set utv = "$&ut"
  echo "tail_node_{$range}_v = $&tailnode"

  * transconductance of every unit, positive when the sign is right
  ac lin 1 1e3 1e3
  let gdamp = -real(i(vin1))*1e6
  let gint = real(i(vh2))*1e6
  let gbp = -real(i(va_bp))*1e6
  let gbr = -real(i(va_br))*1e6
  let ghp = -real(i(va_hp))*1e6
  let gap = -real(i(va_ap))*1e6
  let gloop2 = -real(i(vh1))*1e6
  let glp = real(i(vc_lp))*1e6
  let ghp2 = -real(i(vc_hp))*1e6
  let ibias = @ib1[dc]
  let itna = ibias*1e9
  let nslope = ibias/(2*$utv*gint*1e-6)
  echo "it_{$range}_na = $&itna"
  echo "n_slope_{$range} = $&nslope"
  echo "gm_damp_{$range}_us = $&gdamp"
  echo "gm_int_{$range}_us = $&gint"
  echo "gm_out1_{$range}_us = $&gbp"
  echo "gm_loop2_{$range}_us = $&gloop2"
  echo "gm_out2_{$range}_us = $&glp"
  echo "g_br_{$range}_us = $&gbr"
  echo "g_hp_{$range}_us = $&ghp"
  echo "g_ap_{$range}_us = $&gap"
  echo "g_hp2_{$range}_us = $&ghp2"

  * phase error against the ideal sign at f0 and 2 f0
  let k = 1
  foreach fname f0 f2
    let fx = f0*k
    ac lin 1 $&fx $&fx
    let ph_damp = 180/pi*ph(-i(vin1))
    let ph_int = 180/pi*ph(i(vh2))
    let ph_bp = 180/pi*ph(-i(va_bp))
    let ph_br = 180/pi*ph(-i(va_br))
    let ph_hp = 180/pi*ph(-i(va_hp))
    let ph_ap = 180/pi*ph(-i(va_ap))
    let ph_loop2 = 180/pi*ph(-i(vh1))
    let ph_lp = 180/pi*ph(i(vc_lp))
    let ph_hp2 = 180/pi*ph(-i(vc_hp))
    echo "ph_damp_{$fname}_{$range}_deg = $&ph_damp"
    echo "ph_int_{$fname}_{$range}_deg = $&ph_int"
    echo "ph_loop2_{$fname}_{$range}_deg = $&ph_loop2"
    echo "ph_bp_{$fname}_{$range}_deg = $&ph_bp"
    echo "ph_br_{$fname}_{$range}_deg = $&ph_br"
    echo "ph_hp_{$fname}_{$range}_deg = $&ph_hp"
    echo "ph_ap_{$fname}_{$range}_deg = $&ph_ap"
    echo "ph_lp_{$fname}_{$range}_deg = $&ph_lp"
    echo "ph_hp2_{$fname}_{$range}_deg = $&ph_hp2"
    let k = 2
  end

  * supply current after settling
  tran 1u 40u
  meas tran ia avg i(vsa) from=20u to=40u
  meas tran ic avg i(vsc) from=20u to=40u
  let idd1 = -ia*1e6
  let idd2 = -ic*1e6
  echo "idd_ota1_{$range}_ua = $&idd1"
  echo "idd_ota2_{$range}_ua = $&idd2"
  let index = index + 1
end
.endc
.end
