Wake-up sequence on a deck that lacks its pixel and pin sources
* expect-error vsig1_p
* expect-absent pd_hits
* expect-absent errors
.include standin.spice
.include ../../benches/fixture.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1

Vwake_part wake_part 0 1
.include ../../benches/wake_sequence.inc
.end
