Threshold search on a stand-in whose offset no code cancels
* expect-error mid code leaves the DAC's range
* expect-absent fine_mid_mv
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=0 rng=0 calbit=1 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param residual=-10m
.include ../../benches/threshold_search.inc
.end
