.control
* Each point is a fresh operating point of the circuit read again (alterparam and reset),
* because at the slow corner an operating point that starts from an earlier solution fails.
* The clocks are held at their amplify levels, so the clocks block steers the DAC by code.
* Vectors made after an analysis vanish with the next one, so every vector that outlives an
* analysis is made here first.
let supply = @vdda[dc]
let trips = vector(129)
let imbalance = vector(130)
let nominal = vector(2)
let nominal[0] = 0.125m
let nominal[1] = 0.5m
let slope = 0
let probe = 0
let index = 0
let point = 0
let range_bit = 0
let code = 0
let cal_bit = 0
let lsb = 0

* POINTS OF THIS PART
* Points 0 to 63 are the fine codes, 64 to 127 the coarse ones, 128 is code 16 with cal high
* and 129 repeats code 16 four fine LSB higher, for A1's gain. Part 1 reads the fine codes and
* cal, part 2 the coarse codes and the fine ends that give the fine LSB for the range ratio.
* The deck's dac_part chooses, so the two parts can run side by side.
let part = @vdac_part[dc]
if (part ne 1) and (part ne 2)
  echo "error: dac_part must be 1 (fine codes) or 2 (coarse codes)"
  quit 1
end
let wanted = vector(130)*0
let wanted[16] = 1
let wanted[129] = 1
let wanted[0] = 1
let wanted[63] = 1
let first = 64*(part - 1)
let point = first
while point lt first + 64
  let wanted[point] = 1
  let point = point + 1
end
if part eq 1
  let wanted[128] = 1
end

* TRIP POINT OF EVERY CODE
* A1's outputs sit near balance at every code, so the gain at code 16 serves for all.
let point = 0
while point < 130
  if wanted[point] eq 0
    let point = point + 1
    continue
  end
  let index = point
  if point eq 129
    let index = 16
  end
  let range_bit = floor(index/64)
  let code = index - 64*range_bit
  let cal_bit = 0
  if index eq 128
    let range_bit = 0
    let code = 16
    let cal_bit = 1
  end
  let lsb = nominal[range_bit]
  let probe = (code - 16)*lsb
  if point eq 129
    let probe = 4*lsb
  end
  alterparam code = $&code
  alterparam rng = $&range_bit
  alterparam calbit = $&cal_bit
  alterparam pixoff = $&probe
  reset
  alter @vcal_src[pulse] = [ 0 0 45n 1n 1n 53n 100n ]
  alter @vamp_src[pulse] = [ $&supply $&supply 48n 1n 1n 39n 100n ]
  op
  let imbalance[point] = v(xdut.a1p) - v(xdut.a1n)
  let point = point + 1
end

let slope = (imbalance[129] - imbalance[16])/(4*nominal[0])
let point = 0
while point < 129
  if wanted[point] eq 0
    let point = point + 1
    continue
  end
  let range_bit = floor(point/64)
  let code = point - 64*range_bit
  if point eq 128
    let range_bit = 0
    let code = 16
  end
  let trips[point] = (code - 16)*nominal[range_bit] - imbalance[point]/slope
  let trip_mv = 1000*trips[point]
  if point lt 128
    echo "code $&code range $&range_bit trip $&trip_mv mV"
  end
  let point = point + 1
end

* LINEARITY
* Each range against its own end-point LSB, about its own code 16
let fine_lsb = (trips[63] - trips[0])/63
let lsb = fine_lsb
let zero = trips[16]
if part eq 2
  let coarse_lsb = (trips[127] - trips[64])/63
  let lsb = coarse_lsb
  let zero = trips[80]
end
let worst = 0
let worst_index = -1
let index = first
while index < first + 64
  let code = index - first
  let miss = abs(trips[index] - zero - (code - 16)*lsb)/lsb
  if miss gt worst
    let worst = miss
    let worst_index = index
  end
  let index = index + 1
end

let fine_lsb_mv = 1000*fine_lsb
echo "a1_gain = $&slope"
echo "worst_index = $&worst_index"
echo "fine_lsb_mv = $&fine_lsb_mv"
if part eq 1
  let cal_shift = (trips[128] - trips[16])/fine_lsb
  echo "cal_shift_lsb = $&cal_shift"
else
  let coarse_lsb_mv = 1000*coarse_lsb
  let ratio = coarse_lsb/fine_lsb
  echo "coarse_lsb_mv = $&coarse_lsb_mv"
  echo "range_ratio = $&ratio"
end
echo "worst_error_lsb = $&worst"
.endc
