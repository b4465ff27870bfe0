Settling on a stand-in whose first cycle does not start from a -20 mV pixel reset offset
* expect-error pixel reset offset must be -20 mV
* expect-absent error_pct
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=1 tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=20m sig1=20m sig2=0 per1=1 per2=1
.include ../../benches/settling_pairs.inc
.end
