Plate hold of the noise bench on a stand-in whose plates shift by known amounts in amplify
* expect transient_x2p 0.590 0.0005
* expect held_x2p 0.590 0.0005
* expect transient_x3n 0.578 0.0005
* expect held_x3n 0.578 0.0005
* expect transient_x4p 0.595 0.0005
* expect transient_corep 0.435 0.0005
* expect held_coren 0.432 0.0005
* expect transient_vcm 0.6 0.0001
* expect held_error_mv 0 0.01
.include standin_plates.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.include ../../benches/plate_hold.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.end
