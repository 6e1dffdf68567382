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

  * the follower's loop copy zl, from the unit currents that balance it at n1
  let into_n1 = @n.xtb.xdut.xcore.xota1.xdsrc1.xmc.nsg13_lv_pmos[ids] + @n.xtb.xdut.xcore.xota1.xdsrc2.xmc.nsg13_lv_pmos[ids] + @n.xtb.xdut.xcore.xota2.xlsrc1.xmc.nsg13_lv_pmos[ids] + @n.xtb.xdut.xcore.xota2.xlsrc2.xmc.nsg13_lv_pmos[ids]
  let out_of_n1 = @n.xtb.xdut.xcore.xota1.xdsnk.xcell.xmtc.nsg13_lv_nmos[ids] + @n.xtb.xdut.xcore.xota2.xlsnk.xcell.xmtc.nsg13_lv_nmos[ids]
  let zl_na = (out_of_n1 - into_n1 - ipin)*1e9
  echo "zl_{$range}_na = $&zl_na"

  * least vds - vdsat over the cascodes of every copy, sink and tail of the core
  let least = 1e3
  foreach dev xota1.xpd.xtail.xmtc xota1.xdsnk.xcell.xmtc xota1.xpi.xtail.xmtc xota1.xisnk.xcell.xmtc xota1.xpo.xtail1.xmtc xota1.xpo.xtail2.xmtc xota1.xkbp.xcell.xmtc xota1.xkbr.xcell.xmtc xota1.xkhp.xcell.xmtc xota1.xkap1.xcell.xmtc xota1.xkap2.xcell.xmtc xota2.xpl.xtail.xmtc xota2.xlsnk.xcell.xmtc xota2.xpo.xtail.xmtc xota2.xklp.xcell.xmtc xota2.xkhp.xcell.xmtc
    let m = 1e3*(@n.xtb.xdut.xcore.{$dev}.nsg13_lv_nmos[vds] - @n.xtb.xdut.xcore.{$dev}.nsg13_lv_nmos[vdss])
    let least = (m lt least)*m + (m ge least)*least
  end
  foreach dev xota1.xdsrc1.xmc xota1.xdsrc2.xmc xota1.xisrc1.xmc xota1.xisrc2.xmc xota1.xsbp.xmc xota1.xsbr.xmc xota1.xshp.xmc xota1.xsap1.xmc xota1.xsap2.xmc xota2.xlsrc1.xmc xota2.xlsrc2.xmc xota2.xslp1.xmc xota2.xslp2.xmc xota2.xshp1.xmc xota2.xshp2.xmc
    let m = 1e3*(@n.xtb.xdut.xcore.{$dev}.nsg13_lv_pmos[vds] - @n.xtb.xdut.xcore.{$dev}.nsg13_lv_pmos[vdss])
    let least = (m lt least)*m + (m ge least)*least
  end
  echo "casc_{$range}_mv = $&least"

  * No diode of the core has a cascode, so its vds against its copies' shows how well
  * the replica lines pc and pco track it.
  let worst = 0
  let m = 1e3*abs(@n.xtb.xdut.xcore.xota1.xddb.xmp.nsg13_lv_pmos[vds] - @n.xtb.xdut.xcore.xota1.xdsrc1.xmp.nsg13_lv_pmos[vds])
  let worst = (m gt worst)*m + (m le worst)*worst
  let m = 1e3*abs(@n.xtb.xdut.xcore.xota1.xdia.xmp.nsg13_lv_pmos[vds] - @n.xtb.xdut.xcore.xota1.xisrc1.xmp.nsg13_lv_pmos[vds])
  let worst = (m gt worst)*m + (m le worst)*worst
  let m = 1e3*abs(@n.xtb.xdut.xcore.xota1.xdob.xmp.nsg13_lv_pmos[vds] - @n.xtb.xdut.xcore.xota1.xsbp.xmp.nsg13_lv_pmos[vds])
  let worst = (m gt worst)*m + (m le worst)*worst
  let m = 1e3*abs(@n.xtb.xdut.xcore.xota2.xdlb.xmp.nsg13_lv_pmos[vds] - @n.xtb.xdut.xcore.xota2.xlsrc1.xmp.nsg13_lv_pmos[vds])
  let worst = (m gt worst)*m + (m le worst)*worst
  let m = 1e3*abs(@n.xtb.xdut.xcore.xota2.xdoa.xmp.nsg13_lv_pmos[vds] - @n.xtb.xdut.xcore.xota2.xslp1.xmp.nsg13_lv_pmos[vds])
  let worst = (m gt worst)*m + (m le worst)*worst
  let m = 1e3*abs(@n.xtb.xdut.xcore.xota2.xdob.xmp.nsg13_lv_pmos[vds] - @n.xtb.xdut.xcore.xota2.xshp1.xmp.nsg13_lv_pmos[vds])
  let worst = (m gt worst)*m + (m le worst)*worst
  echo "diode_vds_{$range}_mv = $&worst"
end
.endc
.end
