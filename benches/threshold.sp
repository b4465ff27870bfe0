Sinzero fine threshold at mid code after an emulated start-up calibration
.include ../spice/sinzero.spice
.include fixture.inc
.include drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=0 rng=0 calbit=1 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.include threshold_search.inc
.end
