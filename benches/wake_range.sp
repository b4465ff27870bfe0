Sinzero settling after range changes at 20 MS/s, code 32
.include ../spice/sinzero.spice
.include fixture.inc
.include drive.inc
.param tcyc=50n tper=50n tcal=22n tamp=24n tlat=44n tend=49n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1

* the control block reads its sequence from this source
Vwake_part wake_part 0 2
* Solver default here (trtol 7, against 1 for the whole configuration): the same figures
* at the CI corners and at ss, 1.32 V, -20 C, in about half the time.
.options trtol=7
.include wake_sequence.inc
.end
