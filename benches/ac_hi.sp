dido_biquad small-signal response, 100 kHz range
.include ../cells/dido_biquad.sp
.include fixture.sp

* the mean photocurrent carries a 30 nA peak tone
.param rng_level={vdd} imean=30n pd_cap=2p
.include ac_sweep.sp
.end
