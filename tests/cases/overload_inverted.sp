Overload pairs on a stand-in whose decision is inverted
* expect errors 4 0
* expect same_sign_errors 4 0
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param polarity=-1
.include ../../benches/overload_pairs.inc
.end
