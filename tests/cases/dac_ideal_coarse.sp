DAC linearity of the coarse codes on an ideal stand-in
* expect worst_error_lsb 0 0.01
* expect fine_lsb_mv 0.125 0.0005
* expect coarse_lsb_mv 0.5 0.002
* expect range_ratio 4 0.01
* expect-absent cal_shift_lsb
* expect a1_gain 3.2 0.001
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1

Vdac_part dac_part 0 2
.include ../../benches/dac_linearity.inc
.end
