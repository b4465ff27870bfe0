Offset bisection on a stand-in with a negative trip point
* expect residual_mv -1.514 0.006
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=15m sig1=0 sig2=0 per1=1 per2=1
.param residual=-1.514m
.include ../../benches/offset_bisect.inc
.end
