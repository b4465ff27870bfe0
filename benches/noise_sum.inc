* HELD-CHARGE PROBES
* Each coupling pair's charge is held on its floating plate, the next stage's input. In amplify
* a change of that charge moves the floating node by itself, while the stage output reaches it
* only through the divider from output to input. So the held error is the floating node's
* noise less the divider times the output's, and it is referred to the input by the gain to the
* floating node. The dividers are measured first and set here by alterparam.
.param divider1=1 divider2=1 divider3=1 divider4=1
Bheld1 held1 0 V = v(xdut.xcore.x2p) - v(xdut.xcore.x2n) - divider1*(v(xdut.a1p) - v(xdut.a1n))
Bheld2 held2 0 V = v(xdut.xcore.x3p) - v(xdut.xcore.x3n) - divider2*(v(xdut.xcore.a2p) - v(xdut.xcore.a2n))
Bheld3 held3 0 V = v(xdut.xcore.x4p) - v(xdut.xcore.x4n) - divider3*(v(xdut.xcore.a3p) - v(xdut.xcore.a3n))
Bheld4 held4 0 V = v(xdut.corep) - v(xdut.coren) - divider4*(v(xdut.xcore.a4p) - v(xdut.xcore.a4n))

.control
* ngspice has no periodic noise analysis, so this is an estimate. Both phases are integrated
* from 1 MHz, because the autozero subtracts slower noise (about 50 ns pass between storing
* and deciding).
let gain_latch = 0
let gain = vector(4)
let floating = vector(4)
let divider = vector(4)
let stored = vector(4)
let amplify_uv = 0
let total = 0
let pair = 1
let ratio = 0
let supply = @vdda[dc]

* AMPLIFY-STATE GAINS
* An operating point can fail from the state that another analysis leaves, so the circuit is
* read again before each one, the first included: from the held operating point left in place
* the AC's own operating point failed source stepping at slow and took the transient fallback.
reset
alter @vcal_src[pulse] = [ 0 0 45n 1n 1n 53n 1 ]
alter @vamp_src[pulse] = [ $&supply $&supply 48n 1n 1n 39n 1 ]
ac lin 1 1meg 1meg
let gain_latch = mag(v(xdut.latp) - v(xdut.latn))
let gain[0] = mag(v(xdut.a1p) - v(xdut.a1n))
let gain[1] = mag(v(xdut.xcore.a2p) - v(xdut.xcore.a2n))
let gain[2] = mag(v(xdut.xcore.a3p) - v(xdut.xcore.a3n))
let gain[3] = mag(v(xdut.xcore.a4p) - v(xdut.xcore.a4n))
let floating[0] = mag(v(xdut.xcore.x2p) - v(xdut.xcore.x2n))
let floating[1] = mag(v(xdut.xcore.x3p) - v(xdut.xcore.x3n))
let floating[2] = mag(v(xdut.xcore.x4p) - v(xdut.xcore.x4n))
let floating[3] = mag(v(xdut.corep) - v(xdut.coren))
while pair le 4
  if (gain[pair - 1] < 1e-3) or (floating[pair - 1] < 1e-3)
    echo "error: pair $&pair passes no signal in amplify, so its held noise cannot be referred"
    quit 1
  end
  let divider[pair - 1] = floating[pair - 1]/gain[pair - 1]
  let ratio = divider[pair - 1]
  alterparam divider$&pair = $&ratio
  let pair = pair + 1
end

* AMPLIFY PHASE
reset
alter @vcal_src[pulse] = [ 0 0 45n 1n 1n 53n 1 ]
alter @vamp_src[pulse] = [ $&supply $&supply 48n 1n 1n 39n 1 ]
noise v(xdut.latp, xdut.latn) vpix_p dec 50 1meg 10g
let amplify_uv = 1e6*onoise_total/gain_latch

* HELD IN CALIBRATE
* After reset the phase clocks are back at their levels at time zero, which is calibrate. The
* switches freeze the stage's own noise over its calibrate bandwidth plus their kT/C.
let pair = 1
while pair le 4
  reset
  noise v(held$&pair) vpix_p dec 50 1meg 10g
  let stored[pair - 1] = 1e6*onoise_total/floating[pair - 1]
  let pair = pair + 1
end

* SUM
let total = sqrt(amplify_uv^2 + stored[0]^2 + stored[1]^2 + stored[2]^2 + stored[3]^2)
let stored_c1 = stored[0]
let stored_c2 = stored[1]
let stored_c3 = stored[2]
let stored_c4 = stored[3]
let divider_c1 = divider[0]
let divider_c2 = divider[1]
let divider_c3 = divider[2]
let divider_c4 = divider[3]
echo "note: input_uvrms is an estimate from .noise, not a periodic noise analysis"
echo "gain_to_latch = $&gain_latch"
echo "divider_c1 = $&divider_c1"
echo "divider_c2 = $&divider_c2"
echo "divider_c3 = $&divider_c3"
echo "divider_c4 = $&divider_c4"
echo "amplify_uv = $&amplify_uv"
echo "stored_c1_uv = $&stored_c1"
echo "stored_c2_uv = $&stored_c2"
echo "stored_c3_uv = $&stored_c3"
echo "stored_c4_uv = $&stored_c4"
echo "input_uvrms = $&total"
.endc
