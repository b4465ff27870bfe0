Offset bisection on a stand-in whose solver stops in the fourth cycle
* Every cycle is a resumed piece of one transient. The element below has no solution after
* 350 ns, so cycle 3 stops there, short of its 400.5 ns.
* expect-error cycle 3 stopped at 3.5E-07 s
* expect-absent residual_mv
* expect-absent cycles
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=15m sig1=0 sig2=0 per1=1 per2=1
.param residual=0.237m analog_shift=0.1m

* SOLVER STOP
Bstall stall 0 V = (time > 350n) ? (v(stall) < 0.5 ? 1 : 0) : 0
Rstall stall 0 1k

.include ../../benches/offset_bisect.inc
.end
