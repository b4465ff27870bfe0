* BUFFER, LATCH AND FLIP-FLOP
* The bias and clocks blocks feed them as in the discriminator. The buffer's inputs are the
* core outputs, held at vcmb in calibrate and driven apart in amplify by the bench.
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref ibias 0 5u
Cref ibias 0 1p
Vcal_src cal_src 0 PULSE({vdd} 0 45n 1n 1n 53n 100n)
Vamp_src amp_src 0 PULSE(0 {vdd} 48n 1n 1n 39n 100n)
Vlat_src lat_src 0 PULSE(0 {vdd} 88n 1n 1n 9n 100n)
Xdrv_cal phi_cal cal_src vddd 0 sg13g2_buf_4
Xdrv_amp phi_amp amp_src vddd 0 sg13g2_buf_4
Xdrv_lat phi_latch lat_src vddd 0 sg13g2_buf_4
Vzero zero 0 0
Xbias vdda 0 ibias zero vbn vbp vcm vcmb idac bias
Xclocks vddd 0 phi_cal phi_amp phi_latch zero zero zero zero zero zero zero zero zero
+ s sb e eb rb sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b sel5 sel5b selcal selcalb
+ rng rngb strobe strobeb ffclk ffrstb clocks
Xdac vdda 0 idac a1n a1p sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b sel5 sel5b
+ selcal selcalb rng rngb dac
Va1p a1p 0 {vdd-0.45}
Va1n a1n 0 {vdd-0.45}

* Cycle 0 settles, then cycles 1 to 4 put +a, -a, +a/4 and -a/4 on the buffer input, and
* cycle 5 puts big, the core output of a 1.5 mV input, for the decision delay.
Ecommon common 0 vcmb 0 1
Vdrive_p corep common PWL(0 0 148n 0 149n {a/2} 196n {a/2} 197n 0 248n 0 249n {-a/2} 296n {-a/2}
+ 297n 0 348n 0 349n {a/8} 396n {a/8} 397n 0 448n 0 449n {-a/8} 496n {-a/8} 497n 0
+ 548n 0 549n {big/2} 596n {big/2} 597n 0)
Vdrive_n coren common PWL(0 0 148n 0 149n {-a/2} 196n {-a/2} 197n 0 248n 0 249n {a/2} 296n {a/2}
+ 297n 0 348n 0 349n {-a/8} 396n {-a/8} 397n 0 448n 0 449n {a/8} 496n {a/8} 497n 0
+ 548n 0 549n {-big/2} 596n {-big/2} 597n 0)
Xbuffer vdda 0 corep coren latp latn vbn buffer
Xlatch vdda 0 latp latn strobe strobeb q qb vbp latch
Xdecided decided qb q vddd 0 sg13g2_nor2b_1
Xflop hit hitb ffclk decided ffrstb vddd 0 sg13g2_dfrbp_1
Chit hit 0 10f

.control
* Decision delay from phi_latch to q and qb half the rail apart, for each cycle's input at the
* latch, the sign of each decision, and the flip-flop clock's delay.
save vddd phi_latch q qb ffclk latp latn
set transient_case = "the latch run"
set transient_end = 600n
tran 0.5n 600n
.include transient_reached.inc
meas tran supply_level find v(vddd) at=50n
let half = supply_level/2
let split = abs(v(q) - v(qb))
let inputs = vector(5)
let delays = vector(5)
let signs = vector(5)
let clock_ns = 0
let n = 1
while n le 5
  let start = n*100n + 80n
  let latch_at = -1
  let decided_at = -1
  let clock_at = -1
  meas tran latch_at when v(phi_latch)=$&half rise=1 td=$&start
  meas tran decided_at when split=$&half rise=1 td=$&latch_at
  meas tran clock_at when v(ffclk)=$&half rise=1 td=$&latch_at
  if (latch_at < 0) or (decided_at < 0) or (clock_at < 0)
    echo "error: cycle $&n has no strobe, decision or flip-flop clock"
    quit 1
  end
  let read_at = latch_at - 0.5n
  meas tran level find v(latp) at=$&read_at
  meas tran other find v(latn) at=$&read_at
  let inputs[n - 1] = level - other
  let delays[n - 1] = decided_at - latch_at
  let read_at = decided_at + 0.3n
  meas tran q_level find v(q) at=$&read_at
  meas tran qb_level find v(qb) at=$&read_at
  let signs[n - 1] = (q_level gt qb_level)*2 - 1
  let clock_ns = 1e9*(clock_at - latch_at)
  let value = 1000*inputs[n - 1]
  let delay_ns = 1e9*delays[n - 1]
  let sign = signs[n - 1]
  echo "cycle $&n: latch input $&value mV, decision $&delay_ns ns, sign $&sign"
  if sign*inputs[n - 1] le 0
    echo "error: the latch decides against the sign of its input in cycle $&n"
    quit 1
  end
  let n = n + 1
end

* REGENERATION FIT
* With td = t0 + tau ln(ref/|v - offset|), the two amplitudes give tau, and the delay
* difference between the signs gives the offset. The model adds its offset to the latch input,
* so it takes the trip level with the opposite sign.
let large = (abs(inputs[0]) + abs(inputs[1]))/2
let small = (abs(inputs[2]) + abs(inputs[3]))/2
let tau = ((delays[2] + delays[3]) - (delays[0] + delays[1]))/(2*ln(large/small))
if tau le 0
  echo "error: the decision is no slower at the smaller input"
  quit 1
end
let offset = small*(delays[2] - delays[3])/(2*tau)
let value = 1e9*delays[4]
echo "param latch_delay_ns $&value"
let value = 1000*inputs[4]
echo "param latch_ref_mv $&value"
let value = 1e9*tau
echo "param latch_tau_ns $&value"
let value = -1000*offset
echo "param latch_offset_mv $&value"
echo "param ffclk_delay_ns $&clock_ns"
.endc
