Offset bisection on a stand-in with a known trip point
* expect residual_mv 0.237 0.010
* expect confirmed 0 0
* expect analog_mv 0.337 0.002
* expect chain_gain 120 0.5
* expect redrawn_uv 0 0
* expect latch_pair_shift_uv 0 0
* expect-absent a1_pair_shift_uv
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=15m sig1=0 sig2=0 per1=1 per2=1
.param residual=0.237m analog_shift=0.1m
.include ../../benches/offset_bisect.inc
.end
