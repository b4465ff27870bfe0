Function cases on a stand-in whose solver stops in the third case
* The element below has no solution once armed, so the transient of case 2 (code 32) stops
* at 150 ns with 'timestep too small', short of its 190 ns.
* expect-error case 2 stopped at 1.5E-07 s
* expect-absent errors
* expect-absent decisions
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1

* SOLVER STOP
* Its output flips at every Newton iteration, so the solver cuts the step until it gives up.
Bstall stall 0 V = (abs(code - 32) < 0.5 && time > 150n) ? (v(stall) < 0.5 ? 1 : 0) : 0
Rstall stall 0 1k

.include ../../benches/function_cases.inc
.end
