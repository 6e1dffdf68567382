dido_biquad small-signal response, 10 kHz range
.include ../cells/dido_biquad.sp
.include fixture.sp

* the mean photocurrent carries the 3 nA peak full scale of this range
.param rng_level=0 imean=3n pd_cap=2p
.include ac_sweep.sp
.end
