Overload memory on a stand-in whose worst same-sign pair comes last
* expect memory_mv_after_plus20_at_3p5 -0.3 0.01
* expect memory_mv_after_minus20_at_0p5 0.5 0.01
* expect memory_adverse_mv 0.5 0.01
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param memory_share=-0.02 memory_even=0.005
.include ../../benches/overload_pairs.inc
.end
