.control
save vdda#branch vddd#branch
set transient_case = "the supply run"
set transient_end = 1.5u
tran 1n 1.5u
.include transient_reached.inc
meas tran analog_a avg i(vdda) from=0.5u to=1.5u
meas tran digital_a avg i(vddd) from=0.5u to=1.5u
let analog_ua = -1e6*analog_a
let digital_ua = -1e6*digital_a
let current = analog_ua + digital_ua
echo "analog_ua = $&analog_ua"
echo "digital_ua = $&digital_ua"
echo "current_ua = $&current"
.endc
