Settling on a stand-in whose first pair is the slowest
* expect error_pct 3.567 0.01
* expect worst_tau_ns 12.0 0.02
* expect a1_tau_ns 12.0 0.02
* expect tau_ns_c1 12.0 0.02
* expect worst_pair 1 0
* expect error_pct_c3 0.674 0.005
* expect input_uv_c1 111.5 0.5
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=1 tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=-20m sig1=20m sig2=0 per1=1 per2=1
.param tau1=12n tau2=6n tau3=8n tau4=5n
.include ../../benches/settling_pairs.inc
.end
