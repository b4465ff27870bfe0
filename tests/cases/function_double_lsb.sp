Function cases on a stand-in whose LSB is twice too large
* expect errors 6 0
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param lsb=0.25m
.include ../../benches/function_cases.inc
.end
