* range step under a 30 nA, 100 kHz tone for the settle decks, which set pd_cap

.param tstep=600u
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vmid vmid 0 {vdd/2}
vrng rngd 0 pulse(0 {vdd} {tstep} 10n 10n 1 2)
ipd vaux iin dc 30n sin(30n 30n 100k)
xtb vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap testbed cpd={pd_cap}

.control
save v(s_bp)
tran 0.1u 800u 0 0.1u
linearize v(s_bp)
let tstep = 0*time + 600u
let ftone = 0*time + 100k
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(s_bp) tstep ftone
.endc
