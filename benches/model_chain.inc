.control
* Block runs of the signal chain for the real-number model: the DAC's thresholds and A1's
* gain from operating points with the clocks held, the stage gains at 1 MHz, and the steps
* left on the floating nodes when the reset switches open. Vectors made after an analysis
* vanish with the next one, so every vector that outlives an analysis is made here first.
let supply = @vdda[dc]
let codes = vector(14)
let ranges = 0*vector(14)
let cals = 0*vector(14)
let imbalance = vector(14)
let trips = vector(14)
let nominal = vector(2)
let nominal[0] = 0.125m
let nominal[1] = 0.5m
let gains = vector(5)
let steps = vector(4)
let point = 0
let code = 0
let range_bit = 0
let cal_bit = 0
let probe = 0
let slope = 0
let slope_cal = 0
let rest_cal = 0
let lsb = 0

* THRESHOLD POINTS
* Codes 0, 8, 16, 24, 32, 48 and 63 fine, 0, 16, 32 and 63 coarse, code 16 with cal high, and
* the mid code, which the caller sets as the parameter midcode. Each point is a fresh
* operating point of the circuit read again with the clocks held in amplify, because the
* clocks block steers the DAC by code only there.
let codes[0] = 0
let codes[1] = 8
let codes[2] = 16
let codes[3] = 24
let codes[4] = 32
let codes[5] = 48
let codes[6] = 63
let codes[7] = 0
let codes[8] = 16
let codes[9] = 32
let codes[10] = 63
let codes[11] = 16
let codes[12] = midcode
let ranges[7] = 1
let ranges[8] = 1
let ranges[9] = 1
let ranges[10] = 1
let cals[11] = 1
while point < 14
  let code = codes[point]
  let range_bit = ranges[point]
  let cal_bit = cals[point]
  let probe = (code - 16)*nominal[range_bit]
  if point eq 13
    let code = 16
    let probe = 4*nominal[0]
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

* A1 GAIN IN BOTH PHASES
* Point 13 repeats code 16 four fine LSB higher, for A1's gain in amplify. In calibrate the
* DAC splits equally, so the same probe there gives A1's gain as it stores, and no probe its
* own offset. After reset the phase clocks are at their levels at time zero, calibrate.
let slope = (imbalance[13] - imbalance[2])/(4*nominal[0])
reset
op
let slope_cal = v(xdut.a1p) - v(xdut.a1n)
alterparam pixoff = 0
reset
op
let rest_cal = v(xdut.a1p) - v(xdut.a1n)
let slope_cal = (slope_cal - rest_cal)/(4*nominal[0])
if (slope lt 0.5) or (slope_cal lt 0.5)
  echo "error: A1's gain reads $&slope in amplify and $&slope_cal in calibrate"
  quit 1
end
let point = 0
while point < 13
  let code = codes[point]
  let range_bit = ranges[point]
  let trips[point] = (code - 16)*nominal[range_bit] - imbalance[point]/slope
  let point = point + 1
end

* STAGE GAINS AT 1 MHZ
reset
alter @vcal_src[pulse] = [ 0 0 45n 1n 1n 53n 1 ]
alter @vamp_src[pulse] = [ $&supply $&supply 48n 1n 1n 39n 1 ]
ac lin 1 1meg 1meg
let gains[0] = mag(v(xdut.xcore.x2p) - v(xdut.xcore.x2n))
let gains[1] = mag(v(xdut.xcore.x3p) - v(xdut.xcore.x3n))/gains[0]
let gains[2] = mag(v(xdut.xcore.x4p) - v(xdut.xcore.x4n))/mag(v(xdut.xcore.x3p) - v(xdut.xcore.x3n))
let gains[3] = mag(v(xdut.corep) - v(xdut.coren))/mag(v(xdut.xcore.x4p) - v(xdut.xcore.x4n))
let gains[4] = mag(v(xdut.latp) - v(xdut.latn))/mag(v(xdut.corep) - v(xdut.coren))

* STEPS ON THE FLOATING NODES
* Two cycles at code 16 with cal low and the pixel at its reset level. Each node's step from
* the end of the second calibrate to the end of its amplify, less the gain times the step of
* the node before, is what the node's own switch left there. The DAC's zero error is taken
* back out of the first node's step.
alterparam code = 16
alterparam rng = 0
alterparam calbit = 0
alterparam pixoff = 0
reset
save xdut.xcore.x2p xdut.xcore.x2n xdut.xcore.x3p xdut.xcore.x3n xdut.xcore.x4p xdut.xcore.x4n
+ xdut.corep xdut.coren
set transient_case = "the chain run"
set transient_end = 190n
tran 1n 190n
.include transient_reached.inc
let node1 = v(xdut.xcore.x2p) - v(xdut.xcore.x2n)
let node2 = v(xdut.xcore.x3p) - v(xdut.xcore.x3n)
let node3 = v(xdut.xcore.x4p) - v(xdut.xcore.x4n)
let node4 = v(xdut.corep) - v(xdut.coren)
let node = 1
while node le 4
  meas tran before find node$&node at=144.5n
  meas tran after find node$&node at=187.5n
  let steps[node - 1] = after - before
  let node = node + 1
end

* PARAMETERS
let fine_lsb = (trips[6] - trips[0])/63
let coarse_lsb = (trips[10] - trips[7])/63
let zero_fine = trips[2]
let zero_coarse = trips[8]
let injection2 = steps[0] + gains[0]*zero_fine
let injection3 = steps[1] - gains[1]*steps[0]
let injection4 = steps[2] - gains[2]*steps[1]
let injection5 = steps[3] - gains[3]*steps[2]
let cal_shift = (trips[11] - trips[2])/fine_lsb
let gain_change = slope/slope_cal - 1
let offset_a1 = rest_cal/slope_cal
let value = 0
let value = 1000*fine_lsb
echo "param lsb_fine_mv $&value"
let value = 1000*coarse_lsb
echo "param lsb_coarse_mv $&value"
let value = 1000*zero_fine
echo "param dac_zero_fine_mv $&value"
let value = 1000*zero_coarse
echo "param dac_zero_coarse_mv $&value"
let point = 0
while point < 13
  let code = codes[point]
  let range_bit = ranges[point]
  if (point ne 11) and (range_bit eq 0)
    let value = 1000*(trips[point] - zero_fine - (code - 16)*fine_lsb)
    echo "param dac_error_fine_mv $&code $&value"
  end
  if range_bit eq 1
    let value = 1000*(trips[point] - zero_coarse - (code - 16)*coarse_lsb)
    echo "param dac_error_coarse_mv $&code $&value"
  end
  let point = point + 1
end
let value = gains[0]
echo "param gain_a1 $&value"
let value = gains[1]
echo "param gain_a2 $&value"
let value = gains[2]
echo "param gain_a3 $&value"
let value = gains[3]
echo "param gain_a4 $&value"
let value = gains[4]
echo "param gain_buffer $&value"
let value = 1000*injection2
echo "param injection_s2_mv $&value"
let value = 1000*injection3
echo "param injection_s3_mv $&value"
let value = 1000*injection4
echo "param injection_s4_mv $&value"
let value = 1000*injection5
echo "param injection_s5_mv $&value"
echo "param cal_shift_lsb $&cal_shift"
echo "param a1_gain_change $&gain_change"
let value = 1000*offset_a1
echo "param offset_a1_mv $&value"
.endc
