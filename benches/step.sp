dido_biquad band-pass peak after range steps with a 30 nA, 100 kHz tone
.include ../cells/dido_biquad.sp
.include fixture.sp

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 pwl(0 0 20u 0 20.01u {vdd} 60u {vdd} 60.01u 0)
ipd vaux iin dc 30n sin(30n 30n 100k)
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed

.control
save v(s_bp) i(vdd) v(xtb.xdut.nb1) v(xtb.xdut.nb2) v(xtb.xdut.nbc) v(xtb.xdut.pc) v(xtb.xdut.n1) v(xtb.xdut.xcore.n2) v(xtb.xdut.vcm) v(xtb.xdut.fb)
tran 20n 100u 0 20n

* steady band-pass amplitude in the 100 kHz range, then the peaks after each step
meas tran bp_steady max v(s_bp) from=50u to=60u
meas tran bp_up_max max v(s_bp) from=20u to=30u
meas tran bp_up_min min v(s_bp) from=20u to=30u
meas tran bp_down_max max v(s_bp) from=60u to=70u
meas tran bp_down_min min v(s_bp) from=60u to=70u
* the first 0.1 us holds the edge current of the range inverters
meas tran idd_up_min min i(vdd) from=20.1u to=30u
let steady_na = bp_steady*1e9
let up_na = max(bp_up_max, -bp_up_min)*1e9
let down_na = max(bp_down_max, -bp_down_min)*1e9
let idd_up_ua = -idd_up_min*1e6
echo "steady_na = $&steady_na"
echo "up_na = $&up_na"
echo "down_na = $&down_na"
echo "idd_up_ua = $&idd_up_ua"
.endc
.end
