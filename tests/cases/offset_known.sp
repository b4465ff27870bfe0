Offset bisection on a stand-in with a known trip point
* The trip point is 0.237 mV and the latch-level estimate 0.337 mV. The estimate and the point
* 80 uV below it both give a hit, so bisection of -0.5 to 0.257 mV ends on 0.2333 to 0.2452 mV
* after ten cycles, worked out by hand.
* expect residual_mv 0.2392578 0.0005
* expect cycles 10 0
* expect estimate_error_uv -97.74 0.5
* expect analog_mv 0.337 0.002
* expect chain_gain 120 0.5
* expect redrawn_uv 0 0
* expect latch_pair_shift_uv 0 0
* expect-absent a1_pair_shift_uv
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=15m sig1=0 sig2=0 per1=1 per2=1
.param residual=0.237m analog_shift=0.1m
.include ../../benches/offset_bisect.inc
.end
