docf block testbench
.include ../cells/dido_biquad.sp

* The bias tree is an ideal sink on fb, and n1 and the output pins are held by
* sources whose currents are read with + at the pin. Each photodiode has its own
* supply, so the follower's supply current includes the fb current and nothing else.

* 100 kHz range, 2 pF photodiode, 30 nA mean
vddh vddh 0 {vdd}
vpdh pvh 0 {vdd}
ifbh fbh 0 dc 300n
ipdh pvh pdh dc 30n ac 1
cpdh pvh pdh 2p
rpdh pvh pdh 1g
vsenh pdh inh 0
xhi vddh 0 inh fbh zlh brh hph aph zaclh zhalfh zovlh dido_docf
vzlhi zlh 0 0.57
vbrhi brh 0 {vdd/2}
vhphi hph 0 {vdd/2}
vaphi aph 0 {vdd/2}

* 10 kHz range, 2 pF photodiode, 3 nA mean
vddl vddl 0 {vdd}
vpdl pvl 0 {vdd}
ifbl fbl 0 dc 30n
ipdl pvl pdl dc 3n ac 1
cpdl pvl pdl 2p
rpdl pvl pdl 1g
vsenl pdl inl 0
xlo vddl 0 inl fbl zll brl hpl apl zacll zhalfl zovll dido_docf
vzllo zll 0 0.57
vbrlo brl 0 {vdd/2}
vhplo hpl 0 {vdd/2}
vaplo apl 0 {vdd/2}

* local loop, broken at the common-gate device's gate
* Voltage and current injection at the same point give the exact return ratio
* (Middlebrook), because the amplifier output is not stiff against the gate load.
vddb vddb 0 {vdd}
vhold hold 0 0.57
vmid mid 0 {vdd/2}

ifbhi1p fbhi1p 0 dc 300n
ipdhi1p vddb inhi1p dc 30n
cpdhi1p vddb inhi1p 1p
rpdhi1p vddb inhi1p 1g
xreghi1p vddb 0 inhi1p fbhi1p reghi1p dido_docf_reg
vinjhi1p drivehi1p reghi1p dc 0 ac 1
iinjhi1p 0 drivehi1p dc 0 ac 0
xcghi1p vddb 0 inhi1p fbhi1p drivehi1p hold mid mid mid zaclhi1p zhalfhi1p zovlhi1p dido_docf_cg

ifbhi10p fbhi10p 0 dc 300n
ipdhi10p vddb inhi10p dc 30n
cpdhi10p vddb inhi10p 10p
rpdhi10p vddb inhi10p 1g
xreghi10p vddb 0 inhi10p fbhi10p reghi10p dido_docf_reg
vinjhi10p drivehi10p reghi10p dc 0 ac 1
iinjhi10p 0 drivehi10p dc 0 ac 0
xcghi10p vddb 0 inhi10p fbhi10p drivehi10p hold mid mid mid zaclhi10p zhalfhi10p zovlhi10p dido_docf_cg

ifblo1p fblo1p 0 dc 30n
ipdlo1p vddb inlo1p dc 3n
cpdlo1p vddb inlo1p 1p
rpdlo1p vddb inlo1p 1g
xreglo1p vddb 0 inlo1p fblo1p reglo1p dido_docf_reg
vinjlo1p drivelo1p reglo1p dc 0 ac 1
iinjlo1p 0 drivelo1p dc 0 ac 0
xcglo1p vddb 0 inlo1p fblo1p drivelo1p hold mid mid mid zacllo1p zhalflo1p zovllo1p dido_docf_cg

ifblo10p fblo10p 0 dc 30n
ipdlo10p vddb inlo10p dc 3n
cpdlo10p vddb inlo10p 10p
rpdlo10p vddb inlo10p 1g
xreglo10p vddb 0 inlo10p fblo10p reglo10p dido_docf_reg
vinjlo10p drivelo10p reglo10p dc 0 ac 1
iinjlo10p 0 drivelo10p dc 0 ac 0
xcglo10p vddb 0 inlo10p fblo10p drivelo10p hold mid mid mid zacllo10p zhalflo10p zovllo10p dido_docf_cg

.control
op
let pin_hi_v = v(inh)
let pin_lo_v = v(inl)
let zl_err_hi_na = (i(vzlhi) - 30n)*1e9
let zl_err_lo_na = (i(vzllo) - 3n)*1e9
echo "pin_hi_v = $&pin_hi_v"
echo "pin_lo_v = $&pin_lo_v"
echo "zl_err_hi_na = $&zl_err_hi_na"
echo "zl_err_lo_na = $&zl_err_lo_na"

* The same error against the current that enters the pin, which leaves out the photodiode's
* shunt current (about 0.9 nA through 1 Gohm).
let zl_err_pin_hi_na = (i(vzlhi) - i(vsenh))*1e9
let zl_err_pin_lo_na = (i(vzllo) - i(vsenl))*1e9
echo "zl_err_pin_hi_na = $&zl_err_pin_hi_na"
echo "zl_err_pin_lo_na = $&zl_err_pin_lo_na"

* least vds - vdsat over the follower's devices, diodes included
foreach range hi lo
  let least = 1e3
  foreach dev xreg.xamp xreg.xleadsnk xcg.xnref1 xcg.xnref2 xcg.xcasdio xcg.xpinrep xcg.xsin1 xcg.xsin2 xcg.xsinh xcg.xcg xcg.xssum1 xcg.xssum2 xcg.xssumh1 xcg.xssumh2 xcg.xsumcas xcg.xczl xcg.xczlcas xcg.xczbr xcg.xczbrcas xcg.xczhp xcg.xczhpcas xcg.xczap xcg.xczapcas
    let m = 1e3*(@n.x{$range}.{$dev}.nsg13_lv_nmos[vds] - @n.x{$range}.{$dev}.nsg13_lv_nmos[vdss])
    let least = (m lt least)*m + (m ge least)*least
  end
  foreach dev xreg.xload xreg.xleaddio xcg.xfb1 xcg.xfb2 xcg.xfb3 xcg.xfb4 xcg.xnrefsrc xcg.xcassrc xcg.xturn xcg.xtcopy xcg.xout xcg.xzl xcg.xzbr xcg.xzhp xcg.xzap
    let m = 1e3*(@n.x{$range}.{$dev}.nsg13_lv_pmos[vds] - @n.x{$range}.{$dev}.nsg13_lv_pmos[vdss])
    let least = (m lt least)*m + (m ge least)*least
  end
  echo "sat_{$range}_mv = $&least"
end

tran 20n 20u
meas tran ih avg i(vddh) from=10u to=20u
meas tran il avg i(vddl) from=10u to=20u
let idd_hi_ua = -ih*1e6
let idd_lo_ua = -il*1e6
echo "idd_hi_ua = $&idd_hi_ua"
echo "idd_lo_ua = $&idd_lo_ua"

* transfer, poles and voltage injection
ac dec 40 100 1g
let zinh = mag(v(inh))
let zinl = mag(v(inl))
meas ac zmaxh max zinh
meas ac zmaxl max zinl
let zlimh = zmaxh/sqrt(2)
let zliml = zmaxl/sqrt(2)
meas ac fpinh when zinh=$&zlimh fall=last
meas ac fpinl when zinl=$&zliml fall=last
let pole_in_hi_mhz = fpinh/1e6
let pole_in_lo_mhz = fpinl/1e6
echo "pole_in_hi_mhz = $&pole_in_hi_mhz"
echo "pole_in_lo_mhz = $&pole_in_lo_mhz"

let rdh = mag(v(xhi.xcg.sum)/v(xhi.xcg.turn))
let rdl = mag(v(xlo.xcg.sum)/v(xlo.xcg.turn))
meas ac rdh0 find rdh at=1e3
meas ac rdl0 find rdl at=1e3
let rlimh = rdh0/sqrt(2)
let rliml = rdl0/sqrt(2)
meas ac fdh when rdh=$&rlimh fall=1
meas ac fdl when rdl=$&rliml fall=1
let pole_diode_hi_mhz = fdh/1e6
let pole_diode_lo_mhz = fdl/1e6
echo "pole_diode_hi_mhz = $&pole_diode_hi_mhz"
echo "pole_diode_lo_mhz = $&pole_diode_lo_mhz"

let rth = mag(v(xhi.xcg.turn)/i(vsenh))
let rtl = mag(v(xlo.xcg.turn)/i(vsenl))
meas ac rth0 find rth at=1e3
meas ac rtl0 find rtl at=1e3
let tlimh = rth0/sqrt(2)
let tliml = rtl0/sqrt(2)
meas ac fth when rth=$&tlimh fall=1
meas ac ftl when rtl=$&tliml fall=1
let pole_turn_hi_mhz = fth/1e6
let pole_turn_lo_mhz = ftl/1e6
echo "pole_turn_hi_mhz = $&pole_turn_hi_mhz"
echo "pole_turn_lo_mhz = $&pole_turn_lo_mhz"

* copy gains, phases at 100 kHz, f0 and 2 f0, largest gain error up to 2 f0
let f0_hi = 100e3
let f0_lo = 10e3
foreach range hi lo
  let fc = f0_{$range}
  let fd = 2*fc
  foreach copy zl br hp ap
    let mg = mag(i(v{$copy}{$range}))
    let ph = 180/pi*cph(i(v{$copy}{$range}))
    let err = 100*abs(mg - 1)
    meas ac gk find mg at=1e3
    meas ac pk find ph at=100e3
    meas ac pc find ph at=$&fc
    meas ac pd find ph at=$&fd
    meas ac gd max err from=100 to=$&fd
    echo "gain_{$copy}_{$range} = $&gk"
    echo "phase_{$copy}_{$range}_deg = $&pk"
    echo "phase_{$copy}_{$range}_f0_deg = $&pc"
    echo "phase_{$copy}_{$range}_2f0_deg = $&pd"
    echo "gain_err_{$copy}_{$range}_pct = $&gd"
  end
end
foreach case hi1p hi10p lo1p lo10p
  let tv{$case} = -v(reg{$case})/v(drive{$case})
end

* current injection
foreach case hi1p hi10p lo1p lo10p
  alter @vinj{$case}[acmag] = 0
  alter @iinj{$case}[acmag] = 1
end
ac dec 40 100 1g
foreach range hi lo
  foreach cpd 1p 10p
    let tv = ac1.tv{$range}{$cpd}
    let ireg = i(vinj{$range}{$cpd})
    let ti = ireg/(1 - ireg)
    let tloop = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(tloop)
    let tph = 180/pi*cph(tloop)
    meas ac fu when tdb=0 cross=1
    meas ac phu find tph when tdb=0 cross=1
    let pm = 180 + phu
    let fu_mhz = fu/1e6
    echo "pm_{$range}_{$cpd}_deg = $&pm"
    echo "unity_{$range}_{$cpd}_mhz = $&fu_mhz"
  end
end
.endc
.end
