dido_biquad canceller servo loop broken between its integrator and its control gate, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

.param rng_level={vdd} imean=45n
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {rng_level}
vacl acld 0 {vdd}
ipd vaux iin dc {imean}
xref vaux iref ptat_ref
xpd vaux iin photodiode
rrng rngd rng 1k
racl acld acl 1k

* the top level with the servo broken between the canceller's integ and ctl pins
xbias vdd 0 iref rng vcm nb1 nb2 nbc pc nc fb dido_bias
xdocf vdd 0 iin fb n1 br hp ap zacl zhalf zovl dido_docf
xcore vdd 0 n1 n2 n2 vcm nb1 nb2 nbc pc nc lp bp br hp ap dido_core
xacl vdd 0 acl rng iin zacl zhalf zovl nb2 nbc integ ctl lp br ap dido_acl
vinj ctl integ dc 0 ac 1

* wire loads of the top level
xw_n1 n1 0 cparasitic c=20f
xw_vcm vcm 0 cparasitic c=15f
xw_nb1 nb1 0 cparasitic c=10f
xw_nb2 nb2 0 cparasitic c=10f
xw_nbc nbc 0 cparasitic c=10f
xw_pc pc 0 cparasitic c=10f
xw_nc nc 0 cparasitic c=10f
xw_fb fb 0 cparasitic c=10f
xw_iin iin 0 cparasitic c=2f
xw_zacl zacl 0 cparasitic c=10f
xw_zhalf zhalf 0 cparasitic c=10f

xl_lp lp vmid s_lp next_stage
xl_bp bp vmid s_bp next_stage
xl_hp hp vmid s_hp next_stage
xl_br br vmid s_br next_stage
xl_ap ap vmid s_ap next_stage

* the smallest mean is one and a half times the row mean, where the sink carries about a third
* of the pedestal; the largest is the most that the canceller holds
.control
save v(integ) v(ctl) v(iin)
foreach high 1 0
  set range = hi
  set small = 45n
  set large = 2u
  if $high = 0
    set range = lo
    set small = 4.5n
    set large = 0.2u
    alterparam rng_level = 0
  end
  foreach big 0 1
  set point = {$range}_small
  alterparam imean = $small
  if $big = 1
    set point = {$range}_large
    alterparam imean = $large
  end
  reset
  op
  let pin_v = v(iin)
  echo "pin_{$point}_v = $&pin_v"

  ac dec 50 0.1 10meg
  let gain = -v(integ)/v(ctl)
  let gain_db = db(gain)
  let phase = 180/pi*cph(gain)
  meas ac fu when gain_db=0 fall=1
  meas ac phase_u find phase at=$&fu
  let pm = 180 + phase_u
  let fu_hz = fu
  echo "fu_{$range}_hz = $&fu_hz"
  echo "pm_deg = $&pm"
  end
end
.endc
.end
