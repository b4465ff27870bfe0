Sinzero supply current at 10 MS/s, fine code 32, hits in every other cycle
.include ../spice/sinzero.spice
.include fixture.inc
.include drive.inc
.param tcyc=100n tper=100n tcal=45n tamp=48n tlat=88n tend=98n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=3.5m sig2=0 per1=200n per2=1

* Ten cycles from 0.5 us on are averaged, after the first cycles leave the operating point.
* The 5 uA reference flows from vdda through the bias block's diode, so i(vdda) holds it.
.include supply_mean.inc
.end
