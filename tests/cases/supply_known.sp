Supply mean on a stand-in with known loads
* expect current_ua 110 0.05
* expect analog_ua 105 0.05
* expect digital_ua 5 0.01
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=3.5m sig2=0 per1=200n per2=1

.include ../../benches/supply_mean.inc
.end
