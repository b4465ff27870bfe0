.control
save hit vddd

* Every decision is one more 100 ns cycle of a single transient, paused after the cycle. Code,
* cal and the pixel's reset level change at cycle boundaries, as the calibration logic and the
* column would change them. Vectors made after an analysis vanish with the next one, so every
* vector that outlives an analysis is made here first.
let cycle = 100n
let supply = @vdda[dc]
let reset_p = @vpix_p[dc]
let reset_n = @vpix_n[dc]
let found = 0
let bit = 32
let trial = 0
let mid = 0
let level = 0
let index = 0
let k = 0
let start = 0
let stop_at = 0
let t_signal = 0
let t_read = 0
let decided = 0
let half = 0
let minus = 0
let offset = 0
let side_p = 0
let side_n = 0
let trip = 0
let bisections = 7
let searches = 6
let quiet_end = searches + bisections
let cycles = quiet_end + 1 + 2*bisections
let lows = vector(3)
let highs = vector(3)
let slot = 0
let levels = vector(3)
let levels[0] = -20m
let levels[1] = 0
let levels[2] = 20m

* Cycles 0 to 5 search with cal high and the pixel at reset. The next seven bisect the trip
* point at mid code with the pixel reset level at 0. After one cycle at -20 mV the reset level
* then alternates between +20 and -20 mV every cycle, as between the pixels of a column, and
* the two levels' bisections are interleaved, so each decision follows a 40 mV step.
let lows[0] = 0
let lows[1] = 0
let lows[2] = 0
let highs[0] = 4m
let highs[1] = 4m
let highs[2] = 4m
while k < cycles
  let start = k*cycle
  let half = 0
  let slot = -1
  if k lt searches
    * SEARCH: keep each bit that still gives a hit. One decision a step is enough, because
    * the transistor run is noise-free.
    let trial = found + bit
    let index = 0
    while index < 6
      let level = supply*(floor(trial/2^index) - 2*floor(trial/2^(index+1)))
      alter vcode$&index dc = $&level
      let index = index + 1
    end
  else
    let offset = 0
    if k lt quiet_end
      let slot = 1
    end
    if k eq quiet_end
      let offset = -20m
    end
    if k gt quiet_end
      let slot = 2 - 2*floor((k - quiet_end - 1) - 2*floor((k - quiet_end - 1)/2))
      let offset = levels[slot]
    end
    let side_p = reset_p + offset/2
    let side_n = reset_n - offset/2
    alter vpix_p dc = $&side_p
    alter vpix_n dc = $&side_n
    if slot ge 0
      let half = (lows[slot] + highs[slot])/4
    end
  end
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
  set transient_case = "cycle $&k"
  set transient_end = $&stop_at
  if stop_end lt stop_at
    set transient_end = $&stop_end
  end
.include transient_reached.inc
  delete all

  let t_read = start + 99n
  meas tran hit_level find v(hit) at=$&t_read
  meas tran supply_level find v(vddd) at=$&t_read
  let decided = hit_level gt supply_level/2
  if k lt searches
    if decided
      let found = trial
    end
    let bit = floor(bit/2)
    if k eq searches - 1
      let mid = found + 16
      echo "found_code = $&found"
      echo "mid_code = $&mid"
      if mid gt 63
        echo "error: the search found code $&found, so mid code leaves the DAC's range"
        quit 1
      end
      let index = 0
      while index < 6
        let level = supply*(floor(mid/2^index) - 2*floor(mid/2^(index+1)))
        alter vcode$&index dc = $&level
        let index = index + 1
      end
      alter vcal dc = 0
    end
  end
  if slot ge 0
    if decided
      let highs[slot] = 2*half
    else
      let lows[slot] = 2*half
    end
  end
  let k = k + 1
end

* TRIP POINTS
let slot = 0
while slot < 3
  let offset = levels[slot]
  if (lows[slot] lt 5u) or (highs[slot] gt 3.995m)
    echo "error: the trip point at pixel offset $&offset V lies outside 0 to 4 mV"
    quit 1
  end
  let trip = 1000*(lows[slot] + highs[slot])/2
  echo "fine_mid_mv = $&trip"
  let slot = slot + 1
end
let resolution = 1e6*(highs[1] - lows[1])
echo "resolution_uv = $&resolution"

* RESET-LEVEL SHIFT
* Calibration holds one pixel's reset offset, and the column's other pixels differ by up to
* 20 mV either side, so the trip points at -20 and +20 mV are read against the one at 0.
let shift_low = abs(lows[0] + highs[0] - lows[1] - highs[1])/2
let shift_high = abs(lows[2] + highs[2] - lows[1] - highs[1])/2
let reset_shift = 1000*shift_low
if shift_high gt shift_low
  let reset_shift = 1000*shift_high
end
echo "reset_shift_mv = $&reset_shift"
.endc
