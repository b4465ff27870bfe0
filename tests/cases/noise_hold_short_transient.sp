Plate hold of the noise bench when its transient stops early, as at a step too small
* expect-error stopped at
* expect-absent transient_x2p
* expect-absent held_error_mv
.include standin_plates.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.control
stop when time > 60n
.endc
.include ../../benches/plate_hold.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.end
