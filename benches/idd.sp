dido_biquad supply current, both ranges
.include ../cells/dido_biquad.sp
.include fixture.sp

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {vdd}
ipd vaux iin dc 30n
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed

.control
save i(vdd)
tran 1u 200u
meas tran idd_hi avg i(vdd) from=100u to=200u
let hi_ua = -1e6*idd_hi
echo "hi_ua = $&hi_ua"

alter vrng dc = 0
alter ipd dc = 3n
tran 10u 2m
meas tran idd_lo avg i(vdd) from=1m to=2m
let lo_ua = -1e6*idd_lo
echo "lo_ua = $&lo_ua"
.endc
.end
