.control
save hit vddd xdut.corep xdut.coren

* READ TIMES
* Decision times come from the strobe's own source, so one sequence serves every rate. The
* core's output is read as phi_latch starts to rise, before the latch can kick it back.
let strobe = @vlat_src[pulse]
let cycle = strobe[6]
let strobe_end = strobe[2] + strobe[3] + strobe[5]
let first_read = strobe_end + (cycle - strobe_end)/2
let second_read = first_read + cycle
let stop = second_read + 0.2n
let output_offset = strobe[2]
let output_read = cycle + output_offset
let reference_stop = output_read + 0.2n

* PAIRS
* An overload, then 1.5 mV either side of the 2 mV threshold. In the first two the stored
* memory helps the second decision, in the last two (same sign) it works against it. compose
* would read "20m -20m" as one difference, so the levels are set one by one.
let first = vector(4)
let first[0] = -20m
let first[1] = 20m
let first[2] = 20m
let first[3] = -20m
let second = vector(4)
let second[0] = 3.5m
let second[1] = 0.5m
let second[2] = 3.5m
let second[3] = 0.5m
compose wanted_first values 0 1 1 0
compose wanted_second values 1 0 1 0

* MEMORY REFERRED TO THE INPUT
* Two reference runs put 0 mV in the first cycle and 0.5 or 3.5 mV in the second. A pair's
* memory is its shift of corep - coren before the strobe against the reference at the same
* second level, divided by the gain between the references, and is positive towards a hit.
* The core's output holds the memory of all four coupling pairs (A4's input misses up to
* 0.17 mV of it at 20 MS/s). Between the references it is linear within 6 uV at the input,
* and it compresses by up to 0.12 mV at 2.5 mV from threshold (slow, 10 MS/s), so the pairs
* that the memory helps may read a little low.
let reference_levels = vector(2)
let reference_levels[0] = 0.5m
let reference_levels[1] = 3.5m
let references = vector(2)
let outputs = vector(4)
let memory = vector(4)
let gain = 0
let against = 0
let memory_adverse = -1
let level_index = 0
let shift = 0
let s1 = 0
let s2 = 0
let errors = 0
let same_sign_errors = 0
let wrong = 0

let k = 0
while k < length(reference_levels)
  let s2 = reference_levels[k]
  alterparam sig1 = 0
  alterparam sig2 = $&s2
  reset
  set transient_case = "reference $&k"
  set transient_end = $&reference_stop
  tran 1n $&reference_stop
.include transient_reached.inc
  let output = v(xdut.corep) - v(xdut.coren)
  meas tran output_level find output at=$&output_read
  let references[k] = output_level
  let k = k + 1
end

let gain = (references[1] - references[0])/(reference_levels[1] - reference_levels[0])
if gain lt 1
  echo "error: the gain to the core's output reads $&gain, too low to refer the memory to the input"
  quit 1
end
echo "output_gain = $&gain"

* DECISIONS
let k = 0
while k < length(first)
  let s1 = first[k]
  let s2 = second[k]
  alterparam sig1 = $&s1
  alterparam sig2 = $&s2
  reset
  set transient_case = "pair $&k"
  set transient_end = $&stop
  tran 1n $&stop
.include transient_reached.inc
  meas tran overload_level find v(hit) at=$&first_read
  meas tran hit_level find v(hit) at=$&second_read
  meas tran supply_level find v(vddd) at=$&second_read
  let overload_hit = overload_level gt supply_level/2
  let decided = hit_level gt supply_level/2
  let wrong = (overload_hit ne wanted_first[k]) + (decided ne wanted_second[k])
  if k lt 2
    let errors = errors + wrong
  else
    let same_sign_errors = same_sign_errors + wrong
  end

  let output = v(xdut.corep) - v(xdut.coren)
  meas tran output_level find output at=$&output_read
  let outputs[k] = output_level
  let level_index = second[k] gt 2m
  let memory[k] = (outputs[k] - references[level_index])/gain
  let against = memory[k]*(1 - 2*wanted_second[k])
  if against gt memory_adverse
    let memory_adverse = against
  end
  let shift = 1000*memory[k]
  echo "pair $&k: $&s1 V gives $&overload_hit, then $&s2 V gives $&decided, memory $&shift mV"
  let k = k + 1
end

echo "errors = $&errors"
echo "same_sign_errors = $&same_sign_errors"
let shift = 1000*memory[0]
echo "memory_mv_after_minus20_at_3p5 = $&shift"
let shift = 1000*memory[1]
echo "memory_mv_after_plus20_at_0p5 = $&shift"
let shift = 1000*memory[2]
echo "memory_mv_after_plus20_at_3p5 = $&shift"
let shift = 1000*memory[3]
echo "memory_mv_after_minus20_at_0p5 = $&shift"
let shift = 1000*memory_adverse
echo "memory_adverse_mv = $&shift"
.endc
