.control
save hit vddd xdut.latp xdut.latn

* Every step is one more 100 ns cycle of a single transient, paused after the cycle's
* decision. The signal is stepped by altering its source, never by alterparam and reset, so
* the sample's mismatch stays one circuit throughout, and only the first cycle starts from
* an operating point. Vectors made after an analysis vanish with the next one, so every
* vector that outlives an analysis is made here first.
let cycle = 100n
let missing = 1e30
let bracket = 0.5m
let step = 80u
let resolution_wanted = 20u
let cycles_most = 14
let low = -bracket
let high = bracket
let outer = 2m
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
let direction = 0
let done = 0
let redrawn = 0
let residual = 0
let analog_residual = 0
let k = 0

* The drawn threshold shifts of the latch's and the buffer's input devices, read before the
* first cycle and after the last, show that the circuit never changed. The core's devices
* are renumbered when it is extracted, so they cannot be read by name.
let drawn = vector(4)
let drawn[0] = @n.xdut.xlatch.xinp.nsg13_lv_pmos[delvto]
let drawn[1] = @n.xdut.xlatch.xinn.nsg13_lv_pmos[delvto]
let drawn[2] = @n.xdut.xbuffer.xm1.nsg13_lv_nmos[delvto]
let drawn[3] = @n.xdut.xbuffer.xm2.nsg13_lv_nmos[delvto]

* Cycles 0 and 1 at -0.5 and +0.5 mV give the trip point by interpolating the latch's input
* levels, where the chain is still nearly linear. The latch's own offset and kickback are not
* in that estimate, which misses by some 20 to 400 uV (about 150 uV at fast), so cycle 2 tries
* the estimate and cycle 3 a point 80 uV beyond it on the side that cycle 2 found. From there
* the bracket that the decisions leave is bisected down to 20 uV. The operating point is the
* calibrate state, so cycle 0 needs no warm-up before it.
while done eq 0
  let trial = -bracket
  if k eq 1
    let trial = bracket
  end
  if k eq 2
    let trial = analog
  end
  if k eq 3
    let trial = analog + direction*step
    if (trial le low) or (trial ge high)
      let trial = (low + high)/2
    end
  end
  if k gt 3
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
    let stop_end = cycles_most*cycle
    tran 1n $&stop_end
  else
    resume
  end
  set transient_case = "cycle $&k"
  set transient_end = $&stop_at
  if stop_end lt stop_at
    set transient_end = $&stop_end
  end
.include transient_reached.inc
  delete all

  let t_read = start + 99n
  let t_strobe = start + 87.9n
  let hit_level = missing
  let supply_level = missing
  let latch_p = missing
  let latch_n = missing
  meas tran hit_level find v(hit) at=$&t_read
  meas tran supply_level find v(vddd) at=$&t_read
  meas tran latch_p find v(xdut.latp) at=$&t_strobe
  meas tran latch_n find v(xdut.latn) at=$&t_strobe
  if (hit_level eq missing) or (supply_level eq missing) or (latch_p eq missing) or (latch_n eq missing)
    echo "error: cycle $&k was not simulated"
    quit 1
  end
  let decided = hit_level gt supply_level/2
  if k lt 2
    let decisions[k] = decided
    let levels[k] = latch_p - latch_n
  end
  if k eq 1
    let gain = (levels[1] - levels[0])/(2*bracket)
    let analog = -bracket - levels[0]/gain
    if (decisions[0] eq 1) and (decisions[1] eq 1)
      let low = -outer
      let high = -bracket
    end
    if (decisions[0] eq 0) and (decisions[1] eq 0)
      let low = bracket
      let high = outer
    end
    if decisions[0] gt decisions[1]
      echo "error: the discriminator decided 1 at -0.5 mV and 0 at +0.5 mV, so its output is inverted"
      quit 1
    end
    if (analog lt low) or (analog gt high)
      let analog = (low + high)/2
    end
  end
  if k gt 1
    if decided and (trial lt high)
      let high = trial
    end
    if (decided eq 0) and (trial gt low)
      let low = trial
    end
  end
  if k eq 2
    let direction = 1 - 2*decided
  end
  let k = k + 1
  if (k gt 2) and ((high - low) le (resolution_wanted + 1e-9))
    let done = 1
  end
  if (done eq 0) and (k ge cycles_most)
    echo "error: the trip point did not converge to 20 uV in $&cycles_most cycles"
    quit 1
  end
end

if (low le (-outer + 1e-9)) or (high ge (outer - 1e-9))
  echo "error: the trip point lies outside -2 to +2 mV"
  quit 1
end

let redrawn = 1e6*abs(@n.xdut.xlatch.xinp.nsg13_lv_pmos[delvto] - drawn[0])
let redrawn = redrawn + 1e6*abs(@n.xdut.xlatch.xinn.nsg13_lv_pmos[delvto] - drawn[1])
let redrawn = redrawn + 1e6*abs(@n.xdut.xbuffer.xm1.nsg13_lv_nmos[delvto] - drawn[2])
let redrawn = redrawn + 1e6*abs(@n.xdut.xbuffer.xm2.nsg13_lv_nmos[delvto] - drawn[3])
let latch_shift = 1e6*(drawn[0] - drawn[1])
let residual = 1000*(low + high)/2
let analog_residual = 1000*analog
let resolution = 1e6*(high - low)
echo "cycles = $&k"
let estimate_error = 1e6*((low + high)/2 - analog)
echo "estimate_error_uv = $&estimate_error"
echo "resolution_uv = $&resolution"
echo "chain_gain = $&gain"
echo "analog_mv = $&analog_residual"
echo "latch_pair_shift_uv = $&latch_shift"
echo "redrawn_uv = $&redrawn"
echo "residual_mv = $&residual"
.endc
