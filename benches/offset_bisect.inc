.control
save hit vddd xdut.latp xdut.latn

* Every step is one more 100 ns cycle of a single transient, paused after the cycle's
* decision. The signal is stepped by altering its source, never by alterparam and reset, so
* the sample's mismatch stays one circuit throughout, and only the first cycle starts from
* an operating point. Vectors made after an analysis vanish with the next one, so every
* vector that outlives an analysis is made here first.
let cycle = 100n
let cycles = 12
let low = -2m
let high = 2m
let trial = 0
let half = 0
let minus = 0
let start = 0
let stop_at = 0
let decided = 0
let levels = vector(2)
let decisions = vector(2)
let gain = 0
let analog = 0
let bracketed = 0
let steps = 0
let redrawn = 0
let residual = 0
let analog_residual = 0
let at_low = 0
let at_high = 0
let k = 0

* The drawn threshold shifts of A1's and the latch's input pairs, read before the first cycle
* and after the last, show that the circuit never changed.
let drawn = vector(4)
let drawn[0] = @n.xdut.xcore.xa1.xm1.nsg13_lv_nmos[delvto]
let drawn[1] = @n.xdut.xcore.xa1.xm2.nsg13_lv_nmos[delvto]
let drawn[2] = @n.xdut.xlatch.xinp.nsg13_lv_pmos[delvto]
let drawn[3] = @n.xdut.xlatch.xinn.nsg13_lv_pmos[delvto]

* Cycle 0 warms the reset levels up from the operating point, cycles 1 and 2 bracket the trip
* point at +2 and -2 mV, and the bisection follows.
while k < cycles
  let trial = -2m
  if k eq 1
    let trial = high
  end
  if k gt 2
    let trial = (low + high)/2
  end
  let start = k*cycle
  let half = trial/2
  let minus = -half
  let t_signal = start + 48n
  alter @vsig1_p[pulse] = [ 0 $&half $&t_signal 1n 1n 50n 1 ]
  alter @vsig1_n[pulse] = [ 0 $&minus $&t_signal 1n 1n 50n 1 ]
  let stop_at = start + 100.5n
  stop when time > $&stop_at
  if k eq 0
    let stop_end = cycles*cycle
    tran 1n $&stop_end
  else
    resume
  end
  delete all

  let t_read = start + 99n
  let t_strobe = start + 87.9n
  meas tran hit_level find v(hit) at=$&t_read
  meas tran supply_level find v(vddd) at=$&t_read
  meas tran latch_p find v(xdut.latp) at=$&t_strobe
  meas tran latch_n find v(xdut.latn) at=$&t_strobe
  let decided = hit_level gt supply_level/2
  if (k eq 1) or (k eq 2)
    let decisions[2 - k] = decided
    let levels[2 - k] = latch_p - latch_n
  end
  if k eq 2
    let gain = (levels[1] - levels[0])/(high - low)
    let analog = low - levels[0]/gain
    let bracketed = (decisions[0] eq 0) and (decisions[1] eq 1)
    if bracketed eq 0
      let at_low = decisions[0]
      let at_high = decisions[1]
      echo "error: the trip point lies outside -2 to +2 mV (decisions $&at_low at -2 mV, $&at_high at +2 mV)"
      quit 1
    end
  end
  if k gt 2
    if decided
      let high = trial
    else
      let low = trial
    end
    let steps = steps + 1
  end
  let k = k + 1
end

let redrawn = 1e6*abs(@n.xdut.xcore.xa1.xm1.nsg13_lv_nmos[delvto] - drawn[0])
let redrawn = redrawn + 1e6*abs(@n.xdut.xcore.xa1.xm2.nsg13_lv_nmos[delvto] - drawn[1])
let redrawn = redrawn + 1e6*abs(@n.xdut.xlatch.xinp.nsg13_lv_pmos[delvto] - drawn[2])
let redrawn = redrawn + 1e6*abs(@n.xdut.xlatch.xinn.nsg13_lv_pmos[delvto] - drawn[3])
let a1_shift = 1e6*(drawn[0] - drawn[1])
let residual = 1000*(low + high)/2
let analog_residual = 1000*analog
let resolution = 1e6*(high - low)
echo "bisection_steps = $&steps"
echo "resolution_uv = $&resolution"
echo "chain_gain = $&gain"
echo "analog_mv = $&analog_residual"
echo "a1_pair_shift_uv = $&a1_shift"
echo "redrawn_uv = $&redrawn"
echo "residual_mv = $&residual"
.endc
