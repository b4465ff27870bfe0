.control
save hit vddd pd range vdda#branch vddd#branch xdut.idac xdut.vbn xdut.vbp xdut.vcm xdut.vcmb
+ @n.xdut.xdac.xm6.nsg13_lv_pmos[ids]
+ @n.xdut.xdac.xm8.nsg13_lv_pmos[ids] @n.xdut.xdac.xm9.nsg13_lv_pmos[ids]
+ @n.xdut.xdac.xm11.nsg13_lv_pmos[ids] @n.xdut.xdac.xm12.nsg13_lv_pmos[ids]
+ @n.xdut.xdac.xm14.nsg13_lv_pmos[ids] @n.xdut.xdac.xm15.nsg13_lv_pmos[ids]
+ @n.xdut.xdac.xm17.nsg13_lv_pmos[ids] @n.xdut.xdac.xm18.nsg13_lv_pmos[ids]
+ @n.xdut.xdac.xm20.nsg13_lv_pmos[ids] @n.xdut.xdac.xm21.nsg13_lv_pmos[ids]
+ @n.xdut.xdac.xm23.nsg13_lv_pmos[ids] @n.xdut.xdac.xm24.nsg13_lv_pmos[ids]
+ @n.xdut.xdac.xm26.nsg13_lv_pmos[ids] @n.xdut.xdac.xm27.nsg13_lv_pmos[ids]

* SEQUENCE
* pd is high for the first cycles, then fine, coarse and fine segments follow. Even
* cycles carry a hit (3.5 mV fine, 9.5 mV coarse), odd ones none (0.5 mV fine, 6.5 mV coarse).
* The deck's wake_part chooses the sequence. Part 1 is pd for 20 cycles and one fine segment.
* Part 2 starts in fine range from the operating point, then sets range and clears it again.
* Its first segment only leaves the operating point, in which the DAC current drifts by about
* 2 % over ten cycles, so it is not judged.
* The two parts are separate runs, so they can run side by side. Each segment of 32 cycles
* leaves room for settling up to twice the calibration logic's wait of 15 cycles before the
* tail that judges it.
let part = @vwake_part[dc]
let tail_cycles = 6
let starts = vector(4)
if part eq 1
  let pd_cycles = 20
  let segments = 1
  let starts[0] = pd_cycles
  let starts[1] = starts[0] + 32
  let starts[2] = starts[1] + 1
  let starts[3] = starts[2] + 1
end
if part eq 2
  let pd_cycles = 0
  let segments = 3
  let starts[0] = 0
  let starts[1] = starts[0] + 16
  let starts[2] = starts[1] + 32
  let starts[3] = starts[2] + 32
end
if (part ne 1) and (part ne 2)
  echo "error: wake_part must be 1 (power-down) or 2 (range changes)"
  quit 1
end
let cycles = starts[segments]
let supply = @vdda[dc]
let strobe = 0
let signal = 0
let strobe = @vlat_src[pulse]
let signal = @vsig1_p[pulse]
if length(strobe) lt 7
  echo "error: no strobe source vlat_src with a pulse"
  quit 1
end
if length(signal) lt 7
  echo "error: no pixel source vsig1_p with a pulse"
  quit 1
end
let cycle = strobe[6]
let strobe_end = strobe[2] + strobe[3] + strobe[5]
let read_offset = strobe_end + (cycle - strobe_end)/2
let sample_offset = strobe[2] - 1n
let release = pd_cycles*cycle
let coarse_start = starts[1]*cycle
let fine_start = starts[2]*cycle
let stop = cycles*cycle

if pd_cycles gt 0
  alter @vpd[pulse] = [ $&supply 0 $&release 1n 1n 1 2 ]
end
if segments eq 3
  let range_steps = vector(10)
  let range_steps[0] = 0
  let range_steps[1] = 0
  let range_steps[2] = coarse_start
  let range_steps[3] = 0
  let range_steps[4] = coarse_start + 1n
  let range_steps[5] = supply
  let range_steps[6] = fine_start
  let range_steps[7] = supply
  let range_steps[8] = fine_start + 1n
  let range_steps[9] = 0
  alter @vrange[pwl] = range_steps
end

* pixel steps, four corners a cycle
let inputs_p = vector(8*cycles)
let k = 0
while k < cycles
  let start = k*cycle + signal[2]
  let level = 3.5m
  if k - 2*floor(k/2) eq 1
    let level = 0.5m
  end
  if (segments eq 3) and (k ge starts[1]) and (k lt starts[2])
    let level = level + 6m
  end
  let base = 8*k
  let inputs_p[base] = start
  let inputs_p[base + 1] = 0
  let inputs_p[base + 2] = start + signal[3]
  let inputs_p[base + 3] = level/2
  let inputs_p[base + 4] = start + signal[3] + signal[5]
  let inputs_p[base + 5] = level/2
  let inputs_p[base + 6] = start + signal[3] + signal[5] + signal[4]
  let inputs_p[base + 7] = 0
  let k = k + 1
end
let inputs_n = -1*inputs_p
let k = 0
while k < cycles
  let base = 8*k
  let inputs_n[base] = inputs_p[base]
  let inputs_n[base + 2] = inputs_p[base + 2]
  let inputs_n[base + 4] = inputs_p[base + 4]
  let inputs_n[base + 6] = inputs_p[base + 6]
  let k = k + 1
end
alter @vsig1_p[pwl] = inputs_p
alter @vsig1_n[pwl] = inputs_n

set transient_case = "wake part $&part"
set transient_end = $&stop
tran 1n $&stop
.include transient_reached.inc

* SAMPLES
* Levels are taken once a cycle just before the strobe, where the DAC current flows, and the
* decision once a cycle midway between the strobe's end and the next cycle.
let level_dac = @n.xdut.xdac.xm6.nsg13_lv_pmos[ids]
+ + @n.xdut.xdac.xm8.nsg13_lv_pmos[ids] - @n.xdut.xdac.xm9.nsg13_lv_pmos[ids]
+ + @n.xdut.xdac.xm11.nsg13_lv_pmos[ids] - @n.xdut.xdac.xm12.nsg13_lv_pmos[ids]
+ + @n.xdut.xdac.xm14.nsg13_lv_pmos[ids] - @n.xdut.xdac.xm15.nsg13_lv_pmos[ids]
+ + @n.xdut.xdac.xm17.nsg13_lv_pmos[ids] - @n.xdut.xdac.xm18.nsg13_lv_pmos[ids]
+ + @n.xdut.xdac.xm20.nsg13_lv_pmos[ids] - @n.xdut.xdac.xm21.nsg13_lv_pmos[ids]
+ + @n.xdut.xdac.xm23.nsg13_lv_pmos[ids] - @n.xdut.xdac.xm24.nsg13_lv_pmos[ids]
+ + @n.xdut.xdac.xm26.nsg13_lv_pmos[ids] - @n.xdut.xdac.xm27.nsg13_lv_pmos[ids]
let level_idac = v(xdut.idac)
let level_vbn = v(xdut.vbn)
let level_vbp = v(xdut.vbp)
let level_vcm = v(xdut.vcm)
let level_vcmb = v(xdut.vcmb)
let decision = v(hit)
let analog_current = -1*i(vdda)
let digital_current = -1*i(vddd)

let missing = 1e30
foreach quantity dac idac vbn vbp vcm vcmb
  let samples_$quantity = vector(cycles)
end
let decisions = vector(cycles)
let pd_hits = 0
let k = 0
while k < cycles
  let at = k*cycle + sample_offset
  foreach quantity dac idac vbn vbp vcm vcmb
    let sample = missing
    meas tran sample find level_$quantity at=$&at
    if sample eq missing
      echo "error: no $quantity sample at $&at s"
      quit 1
    end
    let values = samples_$quantity
    let values[k] = sample
    let samples_$quantity = values
  end
  let pd_wanted = k lt pd_cycles
  let range_wanted = (segments eq 3) and (k ge starts[1]) and (k lt starts[2])
  let pd_level = missing
  let range_level = missing
  meas tran pd_level find v(pd) at=$&at
  meas tran range_level find v(range) at=$&at
  if ((pd_level gt supply/2) ne pd_wanted) or ((range_level gt supply/2) ne range_wanted)
    echo "error: pd or range is not as sequenced in cycle $&k"
    quit 1
  end

  let at = k*cycle + read_offset
  let sample = missing
  meas tran sample find decision at=$&at
  if sample eq missing
    echo "error: no decision at $&at s"
    quit 1
  end
  let decisions[k] = sample gt supply/2
  if k lt pd_cycles
    let from = k*cycle
    let to = from + cycle
    let sample = missing
    meas tran sample max decision from=$&from to=$&to
    if sample eq missing
      echo "error: no hit level in power-down cycle $&k"
      quit 1
    end
    let pd_hits = pd_hits + (sample gt supply/2)
  end
  let k = k + 1
end

* POWER-DOWN
* The reference pin still draws its 5 uA from vdda, and the bench's clocks keep running.
if pd_cycles gt 0
  let from = release/2
  let pd_analog = missing
  let pd_digital = missing
  meas tran pd_analog avg analog_current from=$&from to=$&release
  meas tran pd_digital avg digital_current from=$&from to=$&release
  if (pd_analog eq missing) or (pd_digital eq missing)
    echo "error: no supply current in power-down"
    quit 1
  end
  let pd_analog_ua = 1e6*pd_analog
  let pd_digital_ua = 1e6*pd_digital
  let pd_current_ua = pd_analog_ua + pd_digital_ua
  echo "pd_analog_ua = $&pd_analog_ua"
  echo "pd_digital_ua = $&pd_digital_ua"
  echo "pd_current_ua = $&pd_current_ua"
  echo "pd_hits = $&pd_hits"
end

* SETTLING
* The mean of a segment's last two samples, one with a hit and one without, stands for its
* final level. A level must stay within tolerance over the segment's last tail_cycles.
let relative_dac = 1
foreach quantity idac vbn vbp vcm vcmb
  let relative_$quantity = 0
end
let errors = 0
let judged = 0
let segment = 0
while segment lt segments
  if (part eq 1) or (segment gt 0)
    let first = starts[segment]
    let last = starts[segment + 1] - 1
    let dac_cycles = 0
    let bias_cycles = 0
    foreach quantity dac idac vbn vbp vcm vcmb
      let values = samples_$quantity
      let relative = relative_$quantity
      let final = (values[last - 1] + values[last])/2
      let tolerance = relative*0.01*abs(final) + (1 - relative)*1m
      let outside = first - 1
      let k = last
      while k ge first
        if abs(values[k] - final) gt tolerance
          let outside = k
          let k = first
        end
        let k = k - 1
      end
      if outside gt last - tail_cycles
        echo "error: $quantity does not settle within segment $&segment of the run"
        quit 1
      end
      let wait = outside - first + 1
      if relative eq 1
        let dac_cycles = wait
      else
        let bias_cycles = max(bias_cycles, wait)
      end
      echo "segment $&segment: $quantity settles at $&final after $&wait cycles"
    end

    * decisions once every level has settled
    let start = first + max(dac_cycles, bias_cycles)
    let k = start
    while k le last
      let wanted = (k - 2*floor(k/2)) eq 0
      let errors = errors + (decisions[k] ne wanted)
      let judged = judged + 1
      let k = k + 1
    end

    let cycles_here = max(dac_cycles, bias_cycles)
    if (segment eq 0) and (part eq 1)
      echo "wake_dac_cycles = $&dac_cycles"
      echo "wake_bias_cycles = $&bias_cycles"
      echo "wake_cycles = $&cycles_here"
    end
    if segment eq 1
      echo "coarse_dac_cycles = $&dac_cycles"
      echo "coarse_bias_cycles = $&bias_cycles"
      echo "coarse_cycles = $&cycles_here"
    end
    if segment eq 2
      echo "fine_dac_cycles = $&dac_cycles"
      echo "fine_bias_cycles = $&bias_cycles"
      echo "fine_cycles = $&cycles_here"
    end
  end
  let segment = segment + 1
end

let fine_ua = 1e6*abs(samples_dac[starts[1] - 1])
if segments eq 3
  let fine_ua = 1e6*abs(samples_dac[starts[3] - 1])
end
echo "dac_fine_ua = $&fine_ua"
if segments eq 3
  let coarse_ua = 1e6*abs(samples_dac[starts[2] - 1])
  echo "dac_coarse_ua = $&coarse_ua"
end
echo "decisions = $&judged"
echo "errors = $&errors"
.endc
