Offset bisection on a deck that lacks its pixel sources
* expect-error vsig1_p
* expect-absent residual_mv
.include standin.spice
.include ../../benches/fixture.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=15m sig1=0 sig2=0 per1=1 per2=1
.include ../../benches/offset_bisect.inc
.end
