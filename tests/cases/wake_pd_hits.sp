Wake-up sequence on a stand-in that keeps deciding in power-down
* expect pd_hits 20 0
* expect wake_cycles 20 0
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param pd_clears=0

Vwake_part wake_part 0 1
.include ../../benches/wake_sequence.inc
.end
