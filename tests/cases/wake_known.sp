Wake-up after power-down on a stand-in with known settling
* expect pd_hits 0 0
* expect pd_current_ua 110 0.05
* expect pd_analog_ua 105 0.05
* expect pd_digital_ua 5 0.01
* expect wake_bias_cycles 20 0
* expect wake_dac_cycles 14 0
* expect dac_fine_ua 0.39 0.01
* expect decisions 12 0
* expect-absent coarse_cycles
* expect errors 0 0
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1

Vwake_part wake_part 0 1
.include ../../benches/wake_sequence.inc
.end
