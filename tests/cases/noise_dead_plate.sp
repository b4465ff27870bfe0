Noise estimate on a stand-in whose third pair passes no signal to its floating plate
* expect-error pair 3 passes no signal
* expect-absent input_uvrms
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param chain_gain=10 plate3=0
.include ../../benches/noise_sum.inc
.end
