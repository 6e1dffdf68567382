dido_biquad output DC at zero input and cascode margins of the core, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {vdd}
ipd vaux iin dc 0
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed

.control
foreach high 1 0
  set range = hi
  if $high = 0
    set range = lo
    alter vrng dc = 0
  end
  op

  * The photodiode shunt still feeds the pin with (vaux - v(iin))/1G, which lp, br and ap
  * pass at unity gain, so it is taken off their readings.
  let ipin = (v(vaux) - v(iin))/1e9
  let lp_na = (v(s_lp) - ipin)*1e9
  let bp_na = v(s_bp)*1e9
  let hp_na = v(s_hp)*1e9
  let br_na = (v(s_br) - ipin)*1e9
  let ap_na = (v(s_ap) - ipin)*1e9
  let pin_na = ipin*1e9
  echo "pin_{$range}_na = $&pin_na"
  echo "lp_{$range}_na = $&lp_na"
  echo "bp_{$range}_na = $&bp_na"
  echo "hp_{$range}_na = $&hp_na"
  echo "br_{$range}_na = $&br_na"
  echo "ap_{$range}_na = $&ap_na"

  * the follower's loop copy zl, the current that leaves its port into n1
  let zl_na = (@n.xtb.xdut.xdocf.xcg.xzl.nsg13_lv_pmos[ids] - @n.xtb.xdut.xdocf.xcg.xczlcas.nsg13_lv_nmos[ids] - ipin)*1e9
  echo "zl_{$range}_na = $&zl_na"

  * cascode margins and diode tracking, from the devices of whichever core netlist runs
  * core probes
end
.endc
.end
