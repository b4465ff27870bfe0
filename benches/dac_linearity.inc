.control
* AMPLIFY STATE
* Phase clocks are held at their amplify levels, so the clocks block steers the DAC by code.
* The differential input rides on the signal sources, because $& writes six digits and that
* would be a 1 uV step on the 0.7 V common mode.
let supply = @vdda[dc]
alter @vcal_src[pulse] = [ 0 0 45n 1n 1n 53n 100n ]
alter @vamp_src[pulse] = [ $&supply $&supply 48n 1n 1n 39n 100n ]

* Vectors made after an analysis vanish with the next one, so every vector that outlives an
* analysis is made here first.
let slope = 0
let probe = vector(2)
let imbalance = vector(2)

* TRIP POINT OF EVERY CODE
* A1's outputs balance where the secant through two points a quarter LSB apart crosses zero.
let trips = vector(129)
let nominal = vector(2)
let nominal[0] = 0.125m
let nominal[1] = 0.5m
let index = 0
while index < 129
  let range_bit = floor(index/64)
  let code = index - 64*range_bit
  let cal_bit = 0
  if index eq 128
    let range_bit = 0
    let code = 16
    let cal_bit = 1
  end
  let level = supply*range_bit
  alter vrange dc = $&level
  let level = supply*cal_bit
  alter vcal dc = $&level
  let bit = 0
  while bit < 6
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end

  let lsb = nominal[range_bit]
  let probe[0] = (code - 16)*lsb
  let probe[1] = probe[0] + lsb/4
  let step = 0
  while step < 2
    let half = probe[step]/2
    let minus = -half
    alter @vsig1_p[pulse] = [ $&half $&half 48n 1n 1n 50n 1 ]
    alter @vsig1_n[pulse] = [ $&minus $&minus 48n 1n 1n 50n 1 ]
    op
    let imbalance[step] = v(xdut.a1p) - v(xdut.a1n)
    let step = step + 1
  end
  let slope = (imbalance[1] - imbalance[0])/(probe[1] - probe[0])
  let trips[index] = probe[0] - imbalance[0]/slope
  let index = index + 1
end

* LINEARITY
let fine_lsb = (trips[63] - trips[0])/63
let coarse_lsb = (trips[127] - trips[64])/63
let worst = 0
let worst_index = -1
let index = 0
while index < 128
  let range_bit = floor(index/64)
  let code = index - 64*range_bit
  let lsb = fine_lsb
  let zero = trips[16]
  if range_bit eq 1
    let lsb = coarse_lsb
    let zero = trips[80]
  end
  let miss = abs(trips[index] - zero - (code - 16)*lsb)/lsb
  if miss gt worst
    let worst = miss
    let worst_index = index
  end
  let index = index + 1
end

let fine_lsb_mv = 1000*fine_lsb
let coarse_lsb_mv = 1000*coarse_lsb
let ratio = coarse_lsb/fine_lsb
let cal_shift = (trips[128] - trips[16])/fine_lsb
echo "worst_index = $&worst_index"
echo "fine_lsb_mv = $&fine_lsb_mv"
echo "coarse_lsb_mv = $&coarse_lsb_mv"
echo "range_ratio = $&ratio"
echo "cal_shift_lsb = $&cal_shift"
echo "worst_error_lsb = $&worst"
.endc
