* dido_biquad testbed parts

* The kit's rhigh model stalled every operating-point method in one mismatch sample of a planted
* fault's run. A shunt of 10 TOhm on every node lets it converge and moves an output by 0.06 pA.
.option rshunt=1e13

* next stage of an output pin: 10k noiseless to vdd/2 with 0.5 pF,
* its current (positive when it leaves the pin) appears as v(sense) in volts per ampere
.subckt next_stage pin vmid sense
rl pin mid 10k noisy=0
vs mid vmid 0
cl pin 0 0.5p
hs sense 0 vs 1
.ends next_stage

* photodiode body: the bench adds its own current source in parallel
.subckt photodiode cathode anode cpd=2p
cj cathode anode {cpd}
rsh cathode anode 1G
.ends photodiode

* ptat reference, 100 nA at 300.15 K, sourced into the pin
.subckt ptat_ref supply pin
bref supply pin i=100n*(temper+273.15)/300.15
rref supply pin 1G
.ends ptat_ref

* the ip with its reference, photodiode and five loads; acl is driven like rng, low unless set
.subckt testbed vdd vaux vmid rngd iin s_lp s_bp s_hp s_br s_ap cpd=2p acl_level=0
xdut vdd 0 iin rng iref lp bp hp br ap acl dido_biquad
vacl acld 0 {acl_level}
racl acld acl 1k
xref vaux iref ptat_ref
xpd vaux iin photodiode cpd={cpd}
rrng rngd rng 1k
xl_lp lp vmid s_lp next_stage
xl_bp bp vmid s_bp next_stage
xl_hp hp vmid s_hp next_stage
xl_br br vmid s_br next_stage
xl_ap ap vmid s_ap next_stage
.ends testbed
