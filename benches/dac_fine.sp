Sinzero threshold DAC through A1, every fine code and cal, DC in the amplify state
.include ../spice/sinzero.spice
.include fixture.inc
.include drive.inc
.include amplify_hold.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
Vdac_part dac_part 0 1
.include dac_linearity.inc
.end
