* PAIR PROBES
* The voltage across each side of a coupling pair, so .noise can read the pair's differential
* stored voltage. They load nothing.
Eprobe1p pprobe1 0 xdut.a1p xdut.xcore.x2p 1
Eprobe1n nprobe1 0 xdut.a1n xdut.xcore.x2n 1
Eprobe2p pprobe2 0 xdut.xcore.a2p xdut.xcore.x3p 1
Eprobe2n nprobe2 0 xdut.xcore.a2n xdut.xcore.x3n 1
Eprobe3p pprobe3 0 xdut.xcore.a3p xdut.xcore.x4p 1
Eprobe3n nprobe3 0 xdut.xcore.a3n xdut.xcore.x4n 1
Eprobe4p pprobe4 0 xdut.xcore.a4p xdut.corep 1
Eprobe4n nprobe4 0 xdut.xcore.a4n xdut.coren 1

.control
* ngspice has no periodic noise analysis, so this is an estimate. Both phases are integrated
* from 1 MHz, because the autozero subtracts slower noise (about 50 ns pass between storing
* and deciding).
let gain_latch = 0
let gain = vector(4)
let stored = vector(4)
let amplify_uv = 0
let total = 0
let pair = 1
let supply = @vdda[dc]

* AMPLIFY PHASE
* An operating point can fail from the state that another analysis leaves, so the circuit is
* read again before each one.
alter @vcal_src[pulse] = [ 0 0 45n 1n 1n 53n 1 ]
alter @vamp_src[pulse] = [ $&supply $&supply 48n 1n 1n 39n 1 ]
ac lin 1 1meg 1meg
let gain_latch = mag(v(xdut.latp) - v(xdut.latn))
let gain[0] = mag(v(xdut.a1p) - v(xdut.a1n))
let gain[1] = mag(v(xdut.xcore.a2p) - v(xdut.xcore.a2n))
let gain[2] = mag(v(xdut.xcore.a3p) - v(xdut.xcore.a3n))
let gain[3] = mag(v(xdut.xcore.a4p) - v(xdut.xcore.a4n))
reset
alter @vcal_src[pulse] = [ 0 0 45n 1n 1n 53n 1 ]
alter @vamp_src[pulse] = [ $&supply $&supply 48n 1n 1n 39n 1 ]
noise v(xdut.latp, xdut.latn) vpix_p dec 50 1meg 10g
let amplify_uv = 1e6*onoise_total/gain_latch

* SAMPLED IN CALIBRATE
* After reset the phase clocks are back at their levels at time zero, which is calibrate.
* The noise across a pair while its reset switches are closed is what they freeze on it: the
* stage's own noise over its calibrate bandwidth plus the switches' kT/C.
while pair le 4
  reset
  noise v(pprobe$&pair, nprobe$&pair) vpix_p dec 50 1meg 10g
  let stored[pair - 1] = 1e6*onoise_total/gain[pair - 1]
  let pair = pair + 1
end

* SUM
let total = sqrt(amplify_uv^2 + stored[0]^2 + stored[1]^2 + stored[2]^2 + stored[3]^2)
let stored_c1 = stored[0]
let stored_c2 = stored[1]
let stored_c3 = stored[2]
let stored_c4 = stored[3]
echo "note: input_uvrms is an estimate from .noise, not a periodic noise analysis"
echo "gain_to_latch = $&gain_latch"
echo "amplify_uv = $&amplify_uv"
echo "stored_c1_uv = $&stored_c1"
echo "stored_c2_uv = $&stored_c2"
echo "stored_c3_uv = $&stored_c3"
echo "stored_c4_uv = $&stored_c4"
echo "input_uvrms = $&total"
.endc
