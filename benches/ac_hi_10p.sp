dido_biquad small-signal response, 100 kHz range, 10 pF photodiode
.include ../cells/dido_biquad.sp
.include fixture.sp

* the largest photodiode that the follower supports
.param rng_level={vdd} imean=30n pd_cap=10p
.include ac_sweep.sp
.end
