Sinzero flip-flop clock margins at 20 MS/s, fine code 32
.include ../spice/sinzero.spice
.include fixture.inc
.include drive.inc
.param tcyc=50n tper=50n tcal=22n tamp=24n tlat=44n tend=49n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0.5m sig2=3.5m per1=100n per2=100n

* Cycles alternate 0.5 and 3.5 mV, so each measured cycle follows the opposite decision.
.include hit_timing_margins.inc
.end
