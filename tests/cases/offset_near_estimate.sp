Offset trip point on a linear stand-in whose latch-level estimate is 30 uV high
* The estimate 0.267 mV gives a hit and 0.187 mV none, so two bisections of that 80 uV
* bracket end on 0.227 to 0.247 mV after six cycles, worked out by hand.
* expect residual_mv 0.237 0.0005
* expect cycles 6 0
* expect resolution_uv 20 0.01
* expect chain_gain 120 0.5
* expect estimate_error_uv -30 0.5
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=15m sig1=0 sig2=0 per1=1 per2=1
.param residual=0.237m analog_shift=0.03m
.include ../../benches/offset_bisect.inc
.end
