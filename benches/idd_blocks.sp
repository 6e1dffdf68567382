dido_biquad supply current of each block, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {vdd}
ipd vaux iin dc 30n
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed

* vprobe_bias, vprobe_docf, vprobe_core and vprobe_acl are put into the top level by tools/idd_blocks.py
.control
save i(vdd) i(v.xtb.xdut.vprobe_bias) i(v.xtb.xdut.vprobe_docf) i(v.xtb.xdut.vprobe_core) i(v.xtb.xdut.vprobe_acl)
foreach high 1 0
  set range = hi
  set step = 1u
  set stop = 200u
  let from = 100u
  if $high = 0
    set range = lo
    set step = 10u
    set stop = 2m
    let from = 1m
    alter vrng dc = 0
    alter ipd dc = 3n
  end
  tran $step $stop
  meas tran total avg i(vdd) from=$&from to=$stop
  meas tran bias avg i(v.xtb.xdut.vprobe_bias) from=$&from to=$stop
  meas tran docf avg i(v.xtb.xdut.vprobe_docf) from=$&from to=$stop
  meas tran core avg i(v.xtb.xdut.vprobe_core) from=$&from to=$stop
  meas tran acl avg i(v.xtb.xdut.vprobe_acl) from=$&from to=$stop
  let total_ua = -1e6*total
  let bias_ua = 1e6*bias
  let docf_ua = 1e6*docf
  let core_ua = 1e6*core
  let acl_ua = 1e6*acl
  echo "total_{$range}_ua = $&total_ua"
  echo "bias_{$range}_ua = $&bias_ua"
  echo "docf_{$range}_ua = $&docf_ua"
  echo "core_{$range}_ua = $&core_ua"
  echo "acl_{$range}_ua = $&acl_ua"
end
.endc
.end
