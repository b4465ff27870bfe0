Hit timing on a stand-in whose hit decisions are the slower
* expect decide_margin_ns 1.5 0.05
* expect reset_margin_ns 3 0.05
* expect decision_ns_c1 1.5 0.05
* expect decision_ns_c2 1 0.05
* expect clock_ns_c1 3 0.05
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=50n tper=50n tcal=22n tamp=24n tlat=44n tend=49n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0.5m sig2=3.5m per1=100n per2=100n
.param clock_delay=3n decision_delay_one=1.5n decision_delay_zero=1n
.include ../../benches/hit_timing_margins.inc
.end
