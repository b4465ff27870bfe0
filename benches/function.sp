Sinzero decisions at 10 MS/s, fine codes 16, 32, 63 and coarse code 32
.include ../spice/sinzero.spice
.include fixture.inc
.include drive.inc
* Solver default here (trtol 7, against 1 for the whole configuration): the same decisions
* at the CI corners and at ss, 1.32 V, -20 C, in about half the time.
.options trtol=7
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.include function_cases.inc
.end
