DAC linearity on a stand-in with bits 0 and 3 swapped
* expect worst_error_lsb 7 0.05
* expect fine_lsb_mv 0.125 0.0005
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param w0=8 w3=1
Vdac_part dac_part 0 1
.include ../../benches/dac_linearity.inc
.end
