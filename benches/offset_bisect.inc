.control
save hit vddd xdut.latp xdut.latn

* The signal is stepped by altering its source, never by alterparam and reset, so the
* sample's mismatch stays the one circuit throughout the bisection.
* Vectors made after an analysis live in its plot and vanish with the next one, so every vector
* that outlives an analysis is made here first.
let first_level = 0
let gain = 0
let analog = 0
let bracketed = 0
let repeat = 0
let residual = 0
let analog_residual = 0
let low = -2m
let high = 2m
let steps = 0
let decisions = vector(2)
let levels = vector(2)
let n = 0
while n < 2
  let trial = low
  if n = 1
    let trial = high
  end
  let half = trial/2
  let minus = -half
  alter @vsig1_p[pulse] = [ 0 $&half 48n 1n 1n 50n 1 ]
  alter @vsig1_n[pulse] = [ 0 $&minus 48n 1n 1n 50n 1 ]
  tran 1n 99.5n
  meas tran hit_level find v(hit) at=99n
  meas tran supply_level find v(vddd) at=99n
  meas tran latch_p find v(xdut.latp) at=87.9n
  meas tran latch_n find v(xdut.latn) at=87.9n
  let decisions[n] = hit_level gt supply_level/2
  let levels[n] = latch_p - latch_n
  let n = n + 1
end
let first_level = levels[0]
let gain = (levels[1] - levels[0])/(high - low)
let analog = low - levels[0]/gain

* bisection to 10 uV, only on a proper bracket
let bracketed = (decisions[0] eq 0) and (decisions[1] eq 1)
if bracketed
  while (high - low) gt 10u
    let trial = (low + high)/2
    let half = trial/2
    let minus = -half
    alter @vsig1_p[pulse] = [ 0 $&half 48n 1n 1n 50n 1 ]
    alter @vsig1_n[pulse] = [ 0 $&minus 48n 1n 1n 50n 1 ]
    tran 1n 99.5n
    meas tran hit_level find v(hit) at=99n
    meas tran supply_level find v(vddd) at=99n
    if hit_level gt supply_level/2
      let high = trial
    else
      let low = trial
    end
    let steps = steps + 1
  end
else
  let at_low = decisions[0]
  let at_high = decisions[1]
  echo "error: the trip point lies outside -2 to +2 mV (decisions $&at_low at -2 mV, $&at_high at +2 mV)"
end

* the first step again, which must repeat exactly if the circuit never changed
let half = -1m
let minus = 1m
alter @vsig1_p[pulse] = [ 0 $&half 48n 1n 1n 50n 1 ]
alter @vsig1_n[pulse] = [ 0 $&minus 48n 1n 1n 50n 1 ]
tran 1n 99.5n
meas tran latch_p find v(xdut.latp) at=87.9n
meas tran latch_n find v(xdut.latn) at=87.9n
let repeat = 1e6*abs(latch_p - latch_n - first_level)/abs(gain)

if bracketed
  let residual = 1000*(low + high)/2
  let analog_residual = 1000*analog
  echo "bisection_steps = $&steps"
  echo "chain_gain = $&gain"
  echo "analog_mv = $&analog_residual"
  echo "repeat_uv = $&repeat"
  echo "residual_mv = $&residual"
end
.endc
