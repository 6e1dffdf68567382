dido_biquad band-pass settling after the range steps up with a 30 nA, 100 kHz tone, 10 pF photodiode
.include ../cells/dido_biquad.sp
.include fixture.sp

* the largest photodiode that the follower supports
.param pd_cap=10p
.include settle_tone.sp
.end
