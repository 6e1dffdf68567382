dido_biquad band-pass settling after the range steps up with a 30 nA, 100 kHz tone
.include ../cells/dido_biquad.sp
.include fixture.sp

.param pd_cap=2p
.include settle_tone.sp
.end
