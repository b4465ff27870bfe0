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

let errors = 0
let decided = 0
let expected = 0
let k = 0
while k < length(codes)
  let c = codes[k]
  let r = ranges[k]
  let s = inputs[k]
  alterparam code = $&c
  alterparam rng = $&r
  alterparam sig1 = $&s
  reset
  tran 1n 99.5n
  meas tran hit_level find v(hit) at=99n
  meas tran supply_level find v(vddd) at=99n
  let decided = hit_level gt supply_level/2
  let expected = wanted[k]
  let errors = errors + (decided ne expected)
  echo "case $&k: code $&c range $&r input $&s V, hit $&decided, wanted $&expected"
  let k = k + 1
end

let decisions = length(codes)
echo "decisions = $&decisions"
echo "errors = $&errors"
.endc
