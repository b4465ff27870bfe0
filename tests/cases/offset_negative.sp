Offset bisection on a stand-in with a negative trip point
* The decisions at -0.5 and +0.5 mV both give a hit, so the bracket is -2 to -0.5 mV. The
* estimate -1.564 mV gives none and -1.484 mV a hit, and two bisections end on -1.524 to
* -1.504 mV after six cycles, worked out by hand.
* expect residual_mv -1.514 0.0005
* expect cycles 6 0
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=15m sig1=0 sig2=0 per1=1 per2=1
.param residual=-1.514m analog_shift=-0.05m
.include ../../benches/offset_bisect.inc
.end
