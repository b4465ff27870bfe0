Reset step at 20 MS/s on a stand-in whose worst cycle comes last in each group of four
* expect reset_step_errors 0 0
* expect reset_step_memory_mv 1.35 0.01
.include standin.spice
.include ../../benches/fixture.inc
.include ../../benches/drive.inc
.param tcyc=50n tper=50n tcal=22n tamp=24n tlat=44n tend=49n vcmi=0.7
.param code=32 rng=0 calbit=0 pixoff=0 sig1=0 sig2=0 per1=1 per2=1
.param memory_reset=0.05 memory_share=0.1
.include ../../benches/overload_pairs.inc
.include ../../benches/reset_step.inc
.end
