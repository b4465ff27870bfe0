Range changes on a stand-in with known settling
* expect coarse_bias_cycles 17 0
* expect coarse_dac_cycles 19 0
* expect fine_bias_cycles 8 0
* expect fine_dac_cycles 12 0
* expect dac_fine_ua 0.39 0.01
* expect decisions 33 0
* expect errors 0 0
* expect-absent pd_hits
* expect-absent wake_cycles
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1

Vwake_part wake_part 0 2
.include ../../benches/wake_sequence.inc
.end
