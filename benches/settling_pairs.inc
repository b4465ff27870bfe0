.control
* A single cycle with a 20 mV signal, then calibrate from 100 ns on, held to 500 ns so that
* the voltage at 500 ns stands for the final one. The pixel's reset level steps from -20 to
* +20 mV at the end of the first cycle, as between two pixels of a column, so C1 moves by
* A1's gain times 40 mV in the calibrate that is measured.
save xdut.a1p xdut.a1n xdut.xcore.x2p xdut.xcore.x2n xdut.xcore.a2p xdut.xcore.a2n
+ xdut.xcore.x3p xdut.xcore.x3n xdut.xcore.a3p xdut.xcore.a3n xdut.xcore.x4p xdut.xcore.x4n
+ xdut.xcore.a4p xdut.xcore.a4n xdut.corep xdut.coren
let worst = 0
let worst_pair = 0
let worst_tau = 0
let error_pct = vector(4)
let stored = vector(12)
let reset_first = @vpix_p[dc] - @vpix_n[dc]
let common = (@vpix_p[dc] + @vpix_n[dc])/2
if abs(reset_first + 20m) > 1u
  echo "error: the first cycle's pixel reset offset must be -20 mV (pixoff), not $&reset_first V"
  quit 1
end
alter @vsig2_p[pulse] = [ 0 20m 99n 1n 1n 1 1 ]
alter @vsig2_n[pulse] = [ 0 -20m 99n 1n 1n 1 1 ]

set transient_case = "the calibrate run"
set transient_end = 500n
tran 1n 500n
.include transient_reached.inc
let pair1 = v(xdut.a1p) - v(xdut.xcore.x2p) - v(xdut.a1n) + v(xdut.xcore.x2n)
let pair2 = v(xdut.xcore.a2p) - v(xdut.xcore.x3p) - v(xdut.xcore.a2n) + v(xdut.xcore.x3n)
let pair3 = v(xdut.xcore.a3p) - v(xdut.xcore.x4p) - v(xdut.xcore.a3n) + v(xdut.xcore.x4n)
let pair4 = v(xdut.xcore.a4p) - v(xdut.corep) - v(xdut.xcore.a4n) + v(xdut.coren)
let pair = 1
while pair le 4
  meas tran at_start find pair$&pair at=100n
  meas tran at_40ns find pair$&pair at=140n
  meas tran at_400ns find pair$&pair at=500n
  let base = 3*(pair - 1)
  let stored[base] = at_start
  let stored[base + 1] = at_40ns
  let stored[base + 2] = at_400ns
  let pair = pair + 1
end

* GAIN TO EACH STAGE OUTPUT
* Small-signal gain in the amplify state, where the coupling pairs float, at 1 MHz. The
* operating point fails from the state that a transient leaves, so the circuit is read again.
let supply = @vdda[dc]
reset
alter @vcal_src[pulse] = [ 0 0 45n 1n 1n 53n 1 ]
alter @vamp_src[pulse] = [ $&supply $&supply 48n 1n 1n 39n 1 ]
alter @vsig1_p[pulse] = [ 0 0 48n 1n 1n 50n 1 ]
alter @vsig1_n[pulse] = [ 0 0 48n 1n 1n 50n 1 ]
alter vpix_p dc = $&common
alter vpix_n dc = $&common
ac lin 1 1meg 1meg
let gain = vector(4)
let gain[0] = mag(v(xdut.a1p) - v(xdut.a1n))
let gain[1] = mag(v(xdut.xcore.a2p) - v(xdut.xcore.a2n))
let gain[2] = mag(v(xdut.xcore.a3p) - v(xdut.xcore.a3n))
let gain[3] = mag(v(xdut.xcore.a4p) - v(xdut.xcore.a4n))

* ERROR AT 40 NS
let pair = 1
while pair le 4
  let base = 3*(pair - 1)
  let step = abs(stored[base] - stored[base + 2])
  let left = abs(stored[base + 1] - stored[base + 2])
  if (step < 1u) or (left < 1e-12)
    echo "error: pair $&pair moved by $&step V in calibrate, too little to time its settling"
    quit 1
  end
  let percent = 100*left/step
  let input_uv = 1e6*left/gain[pair - 1]
  let stage_gain = gain[pair - 1]
  * the single-pole time constant that leaves this error after 40 ns
  let tau = 40/ln(step/left)
  echo "error_pct_c$&pair = $&percent"
  echo "input_uv_c$&pair = $&input_uv"
  echo "gain_c$&pair = $&stage_gain"
  echo "tau_ns_c$&pair = $&tau"
  if percent gt worst
    let worst = percent
    let worst_pair = pair
  end
  if tau gt worst_tau
    let worst_tau = tau
  end
  let pair = pair + 1
end
echo "worst_pair = $&worst_pair"
echo "error_pct = $&worst"
echo "worst_tau_ns = $&worst_tau"
let a1_tau = 40/ln(abs(stored[0] - stored[2])/abs(stored[1] - stored[2]))
echo "a1_tau_ns = $&a1_tau"
.endc
