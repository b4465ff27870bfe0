.control
* AMPLIFY STATE
* Phase clocks are held at their amplify levels, so the clocks block steers the DAC by code.
let supply = @vdda[dc]
alter @vcal_src[pulse] = [ 0 0 45n 1n 1n 53n 100n ]
alter @vamp_src[pulse] = [ $&supply $&supply 48n 1n 1n 39n 100n ]
let base_p = @vpix_p[dc]
let base_n = @vpix_n[dc]

* Vectors made after an analysis vanish with the next one, so every vector that outlives an
* analysis is made here first.
let slope = 0
let probe = vector(3)
let imbalance = vector(3)

* TRIP POINT OF EVERY CODE
* Trip point of A1's outputs by two secant steps from the ideal value.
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
  let guess = (code - 16)*lsb
  let probe[0] = guess
  let probe[1] = guess + lsb/4
  let step = 0
  while step < 3
    let side_p = base_p + probe[step]/2
    let side_n = base_n - probe[step]/2
    alter vpix_p dc = $&side_p
    alter vpix_n dc = $&side_n
    op
    let imbalance[step] = v(xdut.a1p) - v(xdut.a1n)
    if step eq 1
      let slope = (imbalance[1] - imbalance[0])/(probe[1] - probe[0])
      let probe[2] = probe[0] - imbalance[0]/slope
    end
    let step = step + 1
  end
  let trips[index] = probe[2] - imbalance[2]/slope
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
