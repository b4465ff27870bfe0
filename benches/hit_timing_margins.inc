.control
save phi_cal phi_amp phi_latch vddd xdut.q xdut.qb xdut.ffclk xdut.strobeb
+ xdut.s xdut.sb xdut.e xdut.eb

* cycle times from the strobe's own source
let strobe = @vlat_src[pulse]
let calibrate = @vcal_src[pulse]
let cycle = strobe[6]
let first = 1
let last = 2
let stop = (last + 1.25)*cycle
set transient_case = "the margin run"
set transient_end = $&stop
tran 0.1n $&stop
.include transient_reached.inc

meas tran supply_level find v(vddd) at=$&cycle
let half = supply_level/2
let low = 0.1*supply_level
let high = 0.9*supply_level
let split = abs(v(xdut.q) - v(xdut.qb))

* MARGINS OF EACH CYCLE
* The latch has decided once q and qb are half the rail apart (one of them at mid-rail
* with the other still high). The latch resets when strobeb rises.
let decide_margin = 1
let reset_margin = 1
let n = first
while n le last
  let start = n*cycle
  let latch_at = -1
  let decided_at = -1
  let clock_at = -1
  let reset_at = -1
  meas tran latch_at when v(phi_latch)=$&half rise=1 td=$&start
  meas tran decided_at when split=$&half rise=1 td=$&latch_at
  meas tran clock_at when v(xdut.ffclk)=$&half rise=1 td=$&latch_at
  meas tran reset_at when v(xdut.strobeb)=$&half rise=1 td=$&latch_at
  if latch_at < 0 or decided_at < 0 or clock_at < 0 or reset_at < 0
    echo "error: cycle $&n has no strobe, decision, flip-flop clock or reset edge"
    quit 1
  end
  if reset_at > latch_at + cycle
    echo "error: the latch of cycle $&n does not reset before the next strobe"
    quit 1
  end
  meas tran split_at_clock find split at=$&clock_at
  if split_at_clock < half
    echo "error: the latch of cycle $&n has no decision when the flip-flop is clocked"
    quit 1
  end

  let decision_ns = 1e9*(decided_at - latch_at)
  let clock_ns = 1e9*(clock_at - latch_at)
  let decided_ns = 1e9*(clock_at - decided_at)
  let reset_ns = 1e9*(reset_at - clock_at)
  echo "cycle $&n: decision $&decision_ns ns, clock $&clock_ns ns after phi_latch"
  echo "decision_ns_c$&n = $&decision_ns"
  echo "clock_ns_c$&n = $&clock_ns"
  if n eq first or decided_ns < decide_margin
    let decide_margin = decided_ns
  end
  if n eq first or reset_ns < reset_margin
    let reset_margin = reset_ns
  end
  let n = n + 1
end

* EQUALIZER RELEASE OF EACH CYCLE
* Both halves must be off (e under 10 % of the rail, eb over 90 %) before phi_amp starts to
* rise (10 %). Each search starts where the calibrate source starts to fall. The equalizer's
* delay runs from the small gates' mid-rail crossings to its own, shortest and longest.
let e_margin = 1
let eb_margin = 1
let eq_delay = 1
let eq_delay_max = 0
let n = first
while n le last
  let start = n*cycle + calibrate[2]
  let s_at = -1
  let sb_at = -1
  let e_at = -1
  let eb_at = -1
  let e_off = -1
  let eb_off = -1
  let amp_at = -1
  let strobe_at = -1
  meas tran s_at when v(xdut.s)=$&half fall=1 td=$&start
  meas tran sb_at when v(xdut.sb)=$&half rise=1 td=$&start
  meas tran e_at when v(xdut.e)=$&half fall=1 td=$&start
  meas tran eb_at when v(xdut.eb)=$&half rise=1 td=$&start
  meas tran e_off when v(xdut.e)=$&low fall=1 td=$&start
  meas tran eb_off when v(xdut.eb)=$&high rise=1 td=$&start
  meas tran amp_at when v(phi_amp)=$&low rise=1 td=$&start
  meas tran strobe_at when v(phi_latch)=$&half rise=1 td=$&start
  if s_at < 0 or sb_at < 0 or e_at < 0 or eb_at < 0 or e_off < 0 or eb_off < 0 or amp_at < 0 or strobe_at < 0
    echo "error: cycle $&n has no small gate, equalizer, phi_amp or strobe edge"
    quit 1
  end
  if e_off > strobe_at or eb_off > strobe_at
    echo "error: the equalizer of cycle $&n is not released before the strobe"
    quit 1
  end

  let gates_first = s_at
  let gates_last = sb_at
  if sb_at < s_at
    let gates_first = sb_at
    let gates_last = s_at
  end
  let halves_first = e_at
  let halves_last = eb_at
  if eb_at < e_at
    let halves_first = eb_at
    let halves_last = e_at
  end
  let e_ns = 1e9*(amp_at - e_off)
  let eb_ns = 1e9*(amp_at - eb_off)
  let delay_ns = 1e9*(halves_first - gates_last)
  let delay_max_ns = 1e9*(halves_last - gates_first)
  echo "cycle $&n: e off $&e_ns ns and eb off $&eb_ns ns before phi_amp, $&delay_ns ns after the small gates"
  if n eq first or e_ns < e_margin
    let e_margin = e_ns
  end
  if n eq first or eb_ns < eb_margin
    let eb_margin = eb_ns
  end
  if n eq first or delay_ns < eq_delay
    let eq_delay = delay_ns
  end
  if n eq first or delay_max_ns > eq_delay_max
    let eq_delay_max = delay_max_ns
  end
  let n = n + 1
end
let equalizer_margin = e_margin
if eb_margin < e_margin
  let equalizer_margin = eb_margin
end

echo "decide_margin_ns = $&decide_margin"
echo "reset_margin_ns = $&reset_margin"
echo "equalizer_margin_ns = $&equalizer_margin"
echo "e_margin_ns = $&e_margin"
echo "eb_margin_ns = $&eb_margin"
echo "eq_delay_ns = $&eq_delay"
echo "eq_delay_max_ns = $&eq_delay_max"
.endc
