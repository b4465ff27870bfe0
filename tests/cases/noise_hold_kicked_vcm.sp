Plate hold of the noise bench on a stand-in whose vcm is still recovering from phi_amp at the end of the transient
* expect-error vcm is held
* expect transient_vcm 0.6163 0.001
* expect held_vcm 0.6 0.0001
* expect held_x2p 0.590 0.0005
.include standin_plates.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.include ../../benches/plate_hold.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=16 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param kick=20f
.end
