Function cases on a stand-in with the stopping element armed after every case has ended
* expect errors 0 0
* expect decisions 8 0
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1

* SOLVER STOP
Bstall stall 0 V = (time > 1u) ? (v(stall) < 0.5 ? 1 : 0) : 0
Rstall stall 0 1k

.include ../../benches/function_cases.inc
.end
