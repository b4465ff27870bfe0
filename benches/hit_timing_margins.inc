.control
save phi_latch vddd xdut.q xdut.qb xdut.ffclk xdut.strobeb

* cycle times from the strobe's own source
let strobe = @vlat_src[pulse]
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

echo "decide_margin_ns = $&decide_margin"
echo "reset_margin_ns = $&reset_margin"
.endc
