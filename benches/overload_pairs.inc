.control
save hit vddd

* decision times from the strobe's own source, so one sequence serves every rate
let strobe = @vlat_src[pulse]
let cycle = strobe[6]
let strobe_end = strobe[2] + strobe[3] + strobe[5]
let first_read = strobe_end + (cycle - strobe_end)/2
let second_read = first_read + cycle
let stop = second_read + 0.2n

* pairs: overload, then 1.5 mV either side of the 2 mV threshold
compose first values -20m 20m
compose second values 3.5m 0.5m
compose wanted_first values 0 1
compose wanted_second values 1 0

let errors = 0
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
  let errors = errors + (overload_hit ne wanted_first[k]) + (decided ne wanted_second[k])
  echo "pair $&k: $&s1 V gives $&overload_hit, then $&s2 V gives $&decided"
  let k = k + 1
end

echo "errors = $&errors"
.endc
