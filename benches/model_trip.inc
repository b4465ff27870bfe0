.control
save hit vddd

* TRANSISTOR TRIP POINT AT MID CODE
* Six cycles search with cal high and the pixel at its reset level, one decision a bit, as the
* threshold bench does. Eight more bisect the trip point at the found code plus 16 with cal
* low, between 0 and 4 mV. Every decision is one more 100 ns cycle of a single transient.
let cycle = 100n
let supply = @vdda[dc]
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
let low = 0
let high = 4m
let searches = 6
let cycles = searches + 8
while k < cycles
  let start = k*cycle
  let half = 0
  if k lt searches
    let trial = found + bit
    let index = 0
    while index < 6
      let level = supply*(floor(trial/2^index) - 2*floor(trial/2^(index+1)))
      alter vcode$&index dc = $&level
      let index = index + 1
    end
  else
    let half = (low + high)/4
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
  else
    if decided
      let high = 2*half
    else
      let low = 2*half
    end
  end
  let k = k + 1
end
if (low lt 5u) or (high gt 3.995m)
  echo "error: the trip point at mid code lies outside 0 to 4 mV"
  quit 1
end
let trip = 1000*(low + high)/2
echo "found_code = $&found"
echo "mid_code = $&mid"
echo "transistor_trip_mv = $&trip"
.endc
