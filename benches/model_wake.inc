* BIAS AND DAC
* Bit 5 steers to one side and the other cells to the other, with the outputs held at A1's
* output level.
* pd falls at 1 us, range rises at 4 us and falls at 7 us.
Vdda vdda 0 {vdd}
Iref ibias 0 5u
Cref ibias 0 1p
Vpd pd 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Vrng rng 0 PWL(0 0 4u 0 4.001u {vdd} 7u {vdd} 7.001u 0)
Vrngb rngb 0 PWL(0 {vdd} 4u {vdd} 4.001u 0 7u 0 7.001u {vdd})
Von on 0 0
Voff off 0 {vdd}
Xbias vdda 0 ibias pd vbn vbp vcm vcmb idac bias
Xdac vdda 0 idac thp thn off on off on off on off on off on on off
+ off on rng rngb dac
Vthp thp 0 {vdd-0.45}
Vthn thn 0 {vdd-0.45}

.control
* The DAC's differential current, read as the currents of the two holding sources.
save vbn idac @vthp[i] @vthn[i]
set transient_case = "the wake run"
set transient_end = 10u
tran 2n 10u
.include transient_reached.inc
let current = @vthp[i] - @vthn[i]
meas tran vbn_final find v(vbn) at=3.9u
meas tran fine_final find current at=3.9u
meas tran coarse_final find current at=6.9u
meas tran fine_again find current at=9.9u
if (abs(fine_final) < 1n) or (abs(coarse_final) < 2*abs(fine_final))
  echo "error: the DAC current reads $&fine_final A fine and $&coarse_final A coarse"
  quit 1
end
let ninety = 0.9*vbn_final
meas tran vbn_back when v(vbn)=$&ninety rise=1 td=1u

* LAST TIME OUTSIDE 1 PERCENT
* Each settling runs from its edge until the current last leaves 1 % of its final value, and
* is turned into the time constant of an exponential that starts from the value before the
* edge, so that the model's exponential reaches 1 % at the same time.
let error_wake = abs(current - fine_final)/abs(fine_final)
let error_rise = abs(current - coarse_final)/abs(coarse_final)
let error_fall = abs(current - fine_again)/abs(fine_again)
meas tran wake_end when error_wake=0.01 cross=last from=1u to=3.9u
meas tran rise_end when error_rise=0.01 cross=last from=4u to=6.9u
meas tran fall_end when error_fall=0.01 cross=last from=7u to=9.9u
let wake_tau = (wake_end - 1u)/ln(100)
let rise_tau = (rise_end - 4u)/ln(100*abs(coarse_final - fine_final)/abs(coarse_final))
let fall_tau = (fall_end - 7u)/ln(100*abs(coarse_final - fine_again)/abs(fine_again))
let range_tau = rise_tau
if fall_tau gt rise_tau
  let range_tau = fall_tau
end
let value = 1e9*(vbn_back - 1u)
echo "param wake_dead_ns $&value"
let value = 1e9*wake_tau
echo "param wake_tau_ns $&value"
let value = 1e9*range_tau
echo "param range_tau_ns $&value"
let value = 1e9*(wake_end - 1u)
echo "wake_settle_ns = $&value"
let value = 1e9*(rise_end - 4u)
echo "coarse_settle_ns = $&value"
let value = 1e9*(fall_end - 7u)
echo "fine_settle_ns = $&value"
.endc
