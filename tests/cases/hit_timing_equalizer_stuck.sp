Hit timing on a stand-in whose equalizer never opens
* expect-error no small gate, equalizer, phi_amp or strobe edge
* expect-absent equalizer_margin_ns
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=50n tper=50n tcal=22n tamp=24n tlat=44n tend=49n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0.5m sig2=3.5m per1=100n per2=100n
.param eq_stuck=1
.include ../../benches/hit_timing_margins.inc
.end
