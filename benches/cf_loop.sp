dido_biquad follower loop broken at the common-gate device's gate, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

.param rng_level={vdd} imean=30n
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {rng_level}
ipd vaux iin dc {imean}
xref vaux iref ptat_ref
xpd vaux iin photodiode cpd={cpd}
rrng rngd rng 1k

* the top level with the follower split at its gate net
xbias vdd 0 iref rng vcm nb1 nb2 nbc pc nc fb dido_bias
xreg vdd 0 iin fb amp dido_docf_reg
vinj gate amp dc 0 ac 1
iinj 0 gate dc 0 ac 0
xcg vdd 0 iin fb gate n1 br hp ap zacl zhalf zovl dido_docf_cg
xcore vdd 0 n1 n2 n2 vcm nb1 nb2 nbc pc nc lp bp br hp ap dido_core
xacl vdd 0 0 rng iin zacl zhalf zovl nb2 nbc integ integ lp br ap dido_acl

xl_lp lp vmid s_lp next_stage
xl_bp bp vmid s_bp next_stage
xl_hp hp vmid s_hp next_stage
xl_br br vmid s_br next_stage
xl_ap ap vmid s_ap next_stage

.control
save v(amp) v(gate) i(vinj) v(n1) v(n2) v(vcm)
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

  * voltage, then current injection; the amplifier output is not stiff against the gate,
  * so both are combined into the return ratio (Middlebrook)
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 100 1g
  let tv = -v(amp)/v(gate)
  set vplot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 100 1g
  let ireg = i(vinj)
  let ti = ireg/(1 - ireg)
  let tv = {$vplot}.tv
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac fu when tdb=0 cross=1
  meas ac phu find tph at=$&fu
  let pm_deg = 180 + phu
  echo "pm_deg = $&pm_deg"
end
.endc
.end
