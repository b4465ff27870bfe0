Hit timing on a stand-in whose flip-flop is clocked after the latch resets
* expect-error no decision when the flip-flop is clocked
* expect-absent reset_margin_ns
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=50n tper=50n tcal=22n tamp=24n tlat=44n tend=49n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0.5m sig2=3.5m per1=100n per2=100n
.param clock_delay=7n
.include ../../benches/hit_timing_margins.inc
.end
