.control
save hit vddd

* cases: code, range, input, wanted decision
compose codes values 16 16 32 32 63 63 32 32
compose ranges values 0 0 0 0 0 0 1 1
* compose would read "1.5m -1.5m" as one difference, so the inputs are set one by one
let inputs = vector(8)
let inputs[0] = 1.5m
let inputs[1] = -1.5m
let inputs[2] = 3.5m
let inputs[3] = 0.5m
let inputs[4] = 7.375m
let inputs[5] = 4.375m
let inputs[6] = 12m
let inputs[7] = 4m
compose wanted values 1 0 1 0 1 0 1 0

* READS AT BOTH ENDS OF THE HIT WINDOW
* Each case runs a second cycle with its partner's input, so the opposite decision, and
* hit must still hold the first decision 1.5 ns after the second strobe rises.
let strobe = @vlat_src[pulse]
let cycle = strobe[6]
let early_read = strobe[2] + 5n
let late_read = strobe[2] + cycle + 1.5n
let stop = late_read + 0.5n

let errors = 0
let decided = 0
let expected = 0
let k = 0
while k < length(codes)
  let c = codes[k]
  let r = ranges[k]
  let s = inputs[k]
  let partner = k + 1 - 2*(k - 2*floor(k/2))
  let opposite = inputs[partner]
  alterparam code = $&c
  alterparam rng = $&r
  alterparam sig1 = $&s
  alterparam sig2 = $&opposite
  reset
  set transient_case = "case $&k"
  set transient_end = $&stop
  tran 1n $&stop
.include transient_reached.inc
  meas tran early_level find v(hit) at=$&early_read
  meas tran late_level find v(hit) at=$&late_read
  meas tran supply_level find v(vddd) at=$&late_read
  let early = early_level gt supply_level/2
  let late = late_level gt supply_level/2
  let expected = wanted[k]
  let errors = errors + (early ne expected) + (late ne expected)
  echo "case $&k: code $&c range $&r input $&s V, hit $&early then $&late, wanted $&expected"
  let k = k + 1
end

let decisions = length(codes)
echo "decisions = $&decisions"
echo "errors = $&errors"
.endc
