Offset trip point on a linear stand-in, found by interpolation and confirmed
* expect residual_mv 0.237 0.0001
* expect confirmed 1 0
* expect cycles 4 0
* expect resolution_uv 20 0.01
* expect chain_gain 120 0.5
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=15m sig1=0 sig2=0 per1=1 per2=1
.param residual=0.237m analog_shift=0
.include ../../benches/offset_bisect.inc
.end
