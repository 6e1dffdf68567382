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

* the top level and the core as drawn, with a voltage injected in series with the gate of OTA2
xbias vdd 0 iref rng vcm nb1 nb2 nbc pc nc fb dido_bias
xdocf vdd 0 iin fb n1 br hp ap dido_docf
xota1 vdd 0 n1 n2 vcm nb1 nb2 nbc pc nc bp br hp ap dido_ota1
xota2 vdd 0 g2 n1 vcm nb2 nbc pc nc lp hp dido_ota2
xc1 n1 0 cap_cmim w=57.7u l=57.7u
xc2 n2 0 cap_cmim w=50.7u l=50.7u $ as in dido_core
vinj g2 n2 dc 0 ac 1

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
