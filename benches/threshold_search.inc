.control
save hit vddd

* Vectors made after an analysis vanish with the next one, so every vector that outlives an
* analysis is made here first.
let mid = 0
let k = 0
let offset = 0
let low = 0
let high = 0
let trip = 0
let edge = 0
compose offsets values -20m 0 20m

* SEARCH
* With cal high and the pixel at reset, keep each bit that still gives a hit. One decision a
* step is enough here because the transistor run is noise-free.
let found = 0
let bit = 32
while bit ge 1
  let trial = found + bit
  alterparam code = $&trial
  reset
  tran 1n 99.5n
  meas tran hit_level find v(hit) at=99n
  meas tran supply_level find v(vddd) at=99n
  if hit_level gt supply_level/2
    let found = trial
  end
  let bit = floor(bit/2)
end
let mid = found + 16
echo "found_code = $&found"
echo "mid_code = $&mid"
if mid gt 63
  echo "error: the search found code $&found, so mid code leaves the DAC's range"
  quit 1
end

* TRIP POINT AT MID CODE
alterparam code = $&mid
alterparam calbit = 0
let k = 0
while k < length(offsets)
  let offset = offsets[k]
  alterparam pixoff = $&offset
  reset
  let low = 0
  let high = 4m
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
  end
  let trip = 1000*(low + high)/2
  let edge = (low lt 5u) or (high gt 3.995m)
  if edge
    echo "error: the trip point at pixel offset $&offset V lies outside 0 to 4 mV"
  else
    echo "fine_mid_mv = $&trip"
  end
  let k = k + 1
end
.endc
