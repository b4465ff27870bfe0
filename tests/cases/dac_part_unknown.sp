DAC linearity with no valid part chosen
* expect-error dac_part must be 1
* expect-absent worst_error_lsb
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1

Vdac_part dac_part 0 3
.include ../../benches/dac_linearity.inc
.end
