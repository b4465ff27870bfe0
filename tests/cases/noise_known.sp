Noise estimate on a stand-in with known source, latch and second-pair noise
* expect gain_to_latch 10 0.001
* expect amplify_uv 128.15 0.6
* expect stored_c2_uv 39.59 0.15
* expect divider_c2 0.8 0.001
* expect divider_c4 0.6 0.001
* expect stored_c1_uv 0 0.01
* expect stored_c3_uv 0 0.01
* expect input_uvrms 134.1 0.6
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param chain_gain=10
.include ../../benches/noise_sum.inc
.end
