Sinzero decisions after 20 mV overloads at 20 MS/s, fine code 32
.include ../spice/sinzero.spice
.include fixture.inc
.include drive.inc
.param tcyc=50n tper=50n tcal=22n tamp=24n tlat=44n tend=49n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.include overload_pairs.inc
.include reset_step.inc
.end
