Hit timing on a stand-in whose equalizer PMOS half is still on when phi_amp rises
* expect eb_margin_ns -0.5 0.1
* expect equalizer_margin_ns -0.5 0.1
* expect e_margin_ns 1 0.1
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=50n tper=50n tcal=22n tamp=24n tlat=44n tend=49n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0.5m sig2=3.5m per1=100n per2=100n
.param small_delay=0.2n e_delay=1n eb_delay=2.5n
.include ../../benches/hit_timing_margins.inc
.end
