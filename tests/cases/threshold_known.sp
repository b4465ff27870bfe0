Threshold search on a stand-in with a known offset and pixel-offset leak
* The trip points are 1.835, 2.035 and 2.235 mV. Seven halvings of 0 to 4 mV leave them in
* brackets whose midpoints are worked out by hand below.
* expect found_code 13 0
* expect mid_code 29 0
* expect-count fine_mid_mv 3
* expect-nth fine_mid_mv 1 1.828125 0.0005
* expect-nth fine_mid_mv 2 2.046875 0.0005
* expect-nth fine_mid_mv 3 2.234375 0.0005
* expect resolution_uv 31.25 0.01
* expect reset_shift_mv 0.21875 0.0005
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=0 rng=0 calbit=1 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param residual=0.41m pixel_leak=0.01
.include ../../benches/threshold_search.inc
.end
