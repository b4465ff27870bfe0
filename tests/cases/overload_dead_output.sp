Overload memory on a stand-in whose core output does not follow the input
* expect-error too low to refer the memory
* expect-absent memory_adverse_mv
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param plate4=0
.include ../../benches/overload_pairs.inc
.end
