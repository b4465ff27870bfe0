Function cases on a stand-in whose operating point fails in the fifth case
* The element below has no solution at code 63, so the transient of case 4 ends without a
* time point and leaves the measures of case 3 standing.
* expect-error case 4 stopped at 0 s
* expect-absent errors
* expect-absent decisions
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1

* SOLVER STOP
Bstall stall 0 V = (abs(code - 63) < 0.5) ? (v(stall) < 0.5 ? 1 : 0) : 0
Rstall stall 0 1k

.include ../../benches/function_cases.inc
.end
