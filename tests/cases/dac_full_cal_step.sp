DAC fine codes on a stand-in whose cal step is a full LSB
* expect cal_shift_lsb -1 0.01
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param cal_step=1
Vdac_part dac_part 0 1
.include ../../benches/dac_linearity.inc
.end
