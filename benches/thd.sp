dido_biquad band-pass distortion, 30 nA peak at f0, 100 kHz range
.include ../cells/dido_biquad.sp
.include fixture.sp

.param ftone=100k
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 {vdd}
ipd vaux iin dc 30n ac 1
itone vaux iin dc 0 sin(0 30n {ftone})
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed

.control
save v(s_bp)

* f0 of this run from the band-pass -3 dB points
ac dec 100 10k 1meg
meas ac bpmax max vm(s_bp)
let edge = bpmax/sqrt(2)
meas ac flo when vm(s_bp)=$&edge rise=1
meas ac fhi when vm(s_bp)=$&edge fall=1
let f0 = sqrt(flo*fhi)
let step = 1/(200*f0)
let stop = 15/f0
set f0_run = "$&f0"
set step_run = "$&step"
set stop_run = "$&stop"

alterparam ftone = $f0_run
reset
tran $step_run $stop_run 0 $step_run
linearize v(s_bp)
let ftone = 0*time + $f0_run
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(s_bp) ftone
.endc
.end
