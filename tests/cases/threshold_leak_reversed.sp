Threshold search on a stand-in whose pixel-offset leak has the other sign
* The trip points are 2.235 mV at -20 mV, 2.035 at 0 and 1.835 at +20 mV. The bisection's
* midpoints are 2.234375, 2.046875 and 1.828125 mV, so the larger move is the one at +20 mV.
* expect-count fine_mid_mv 3
* expect-nth fine_mid_mv 1 2.234375 0.0005
* expect-nth fine_mid_mv 3 1.828125 0.0005
* expect reset_shift_mv 0.21875 0.0005
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=0 rng=0 calbit=1 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param residual=0.41m pixel_leak=-0.01
.include ../../benches/threshold_search.inc
.end
