Sinzero calibrate settling of every coupling pair after a 20 mV overload
.include ../spice/sinzero.spice
.include fixture.inc
.include drive.inc
.include amplify_hold.inc
.param tcyc=100n tper=1 tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=-20m sig1=20m sig2=0 per1=1 per2=1
.include settling_pairs.inc
.end
