.control
save src_p src_n
setplot const

* RESET STEP
* The pixel's reset level alternates between +20 and -20 mV from cycle to cycle, as between the
* pixels of a column, so every calibrate starts with a 40 mV step. One transient is paused in
* each calibrate to set the next cycle's signal. The first two cycles are not judged, because
* the step left on C1 then still differs from its steady pattern. The judged levels 3.5, 3.5,
* 0.5, 0.5 meet each reset sign twice at each level.
let warm_up = 2
let judged = 8
let cycles = warm_up + judged
let signal_source = @vsig1_p[pulse]
let signal_delay = signal_source[2]
let signal_width = signal_source[5]
let step_end = (cycles - 1)*cycle + first_read + 0.2n
let step_width = cycle - 1n
let step_period = 2*cycle
let step_errors = 0
let step_adverse = -1
let n = 0
let start = 0
let level = 0
let half = 0
let minus = 0
let t_signal = 0
let stop_at = 0
let t_read = 0
let t_calibrate = 0
let reset_level = 0
let wanted = 0
let step_memory = 0
let reset_mv = 0
let expected_reset = 0

alterparam pixoff = 20m
alterparam sig1 = 0
alterparam sig2 = 0
reset
alter @vsig2_p[pulse] = [ 0 -20m $&cycle 1n 1n $&step_width $&step_period ]
alter @vsig2_n[pulse] = [ 0 20m $&cycle 1n 1n $&step_width $&step_period ]

while n < cycles
  let start = n*cycle
  let level = 0.5m + 3m*(floor(n/2) - 2*floor(n/4))
  let half = level/2
  let minus = -half
  let t_signal = start + signal_delay
  alter @vsig1_p[pulse] = [ 0 $&half $&t_signal 1n 1n $&signal_width 1 ]
  alter @vsig1_n[pulse] = [ 0 $&minus $&t_signal 1n 1n $&signal_width 1 ]
  let stop_at = start + cycle + 5n
  if stop_at gt step_end
    let stop_at = step_end
  end
  stop when time > $&stop_at
  set transient_case = "reset step cycle $&n"
  set transient_end = $&stop_at
  if n eq 0
    tran 1n $&step_end
  else
    resume
  end
.include transient_reached.inc
  delete all

  * the reset level that this cycle calibrated on
  let t_calibrate = start + signal_delay/2
  let source = v(src_p) - v(src_n)
  meas tran reset_read find source at=$&t_calibrate
  let reset_level = reset_read
  let reset_mv = 1000*reset_level
  let expected_reset = 20m*(1 - 2*(n - 2*floor(n/2)))
  if abs(reset_level - expected_reset) gt 0.5m
    echo "error: cycle $&n calibrated on a reset level of $&reset_mv mV, not $&expected_reset V"
    quit 1
  end

  let t_read = start + first_read
  meas tran hit_level find v(hit) at=$&t_read
  meas tran supply_level find v(vddd) at=$&t_read
  let decided = hit_level gt supply_level/2
  let wanted = level gt 2m
  let t_read = start + output_offset
  let output = v(xdut.corep) - v(xdut.coren)
  meas tran output_level find output at=$&t_read
  * The shift is referred like the pairs' memory, so it holds the previous cycle's memory
  * and the steady +-20 mV reset level's own threshold move as well as the step's.
  let level_index = level gt 2m
  let step_memory = (output_level - references[level_index])/gain
  let shift = 1000*step_memory
  if n ge warm_up
    let step_errors = step_errors + (decided ne wanted)
    let against = step_memory*(1 - 2*wanted)
    if against gt step_adverse
      let step_adverse = against
    end
    echo "cycle $&n: reset $&reset_mv mV, $&level V gives $&decided, shift $&shift mV"
  else
    echo "cycle $&n (warm-up): reset $&reset_mv mV, $&level V gives $&decided, shift $&shift mV"
  end
  let n = n + 1
end

echo "reset_step_errors = $&step_errors"
let shift = 1000*step_adverse
echo "reset_step_memory_mv = $&shift"
.endc
