dido_biquad loop gain broken at the gate of OTA2, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

.param rng_level={vdd} imean=30n
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {rng_level}
ipd vaux iin dc {imean}
xref vaux iref ptat_ref
xpd vaux iin photodiode
rrng rngd rng 1k

* the top level with the loop broken between the core's n2 and g2 pins
xbias vdd 0 iref rng vcm nb1 nb2 nbc pc nc fb dido_bias
xdocf vdd 0 iin fb n1 br hp ap zacl zhalf zovl dido_docf
xcore vdd 0 n1 n2 g2 vcm nb1 nb2 nbc pc nc lp bp br hp ap dido_core
vinj g2 n2 dc 0 ac 1
xacl vdd 0 0 rng iin zacl zhalf zovl nb2 nbc integ integ lp br ap dido_acl

* wire loads of the top level
xw_n1 n1 0 cparasitic c=20f
xw_vcm vcm 0 cparasitic c=15f
xw_nb1 nb1 0 cparasitic c=10f
xw_nb2 nb2 0 cparasitic c=10f
xw_nbc nbc 0 cparasitic c=10f
xw_pc pc 0 cparasitic c=10f
xw_nc nc 0 cparasitic c=10f
xw_fb fb 0 cparasitic c=10f
xw_iin iin 0 cparasitic c=10f
xw_zacl zacl 0 cparasitic c=10f
xw_zhalf zhalf 0 cparasitic c=10f

xl_lp lp vmid s_lp next_stage
xl_bp bp vmid s_bp next_stage
xl_hp hp vmid s_hp next_stage
xl_br br vmid s_br next_stage
xl_ap ap vmid s_ap next_stage

.control
save v(n1) v(n2) v(g2) v(vcm)
foreach high 1 0
  set range = hi
  if $high = 0
    set range = lo
    alterparam rng_level = 0
    alterparam imean = 3n
    reset
  end
  op
  let op_n1_mv = 1000*(v(n1)-v(vcm))
  let op_n2_mv = 1000*(v(n2)-v(vcm))
  echo "op_n1_mv = $&op_n1_mv"
  echo "op_n2_mv = $&op_n2_mv"

  ac dec 100 100 100meg
  let gain = -v(n2)/v(g2)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  meas ac fcross when gain_db=0 fall=1
  meas ac phase_cross find phase at=$&fcross
  let pm = 180 + phase_cross
  echo "pm_{$range}_deg = $&pm"
end
.endc
.end
