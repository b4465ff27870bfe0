* PLATE HOLD
* With the reset switches open the floating plates have no DC path, and the operating point
* fails. Each plate is therefore tied by a 1 MH inductor to a source that follows its reset
* level (vcm, or vcmb for the core outputs) while amp_src is low, and sits at the plate's own
* amplify level while amp_src is high. The amplify levels come from a transient below, during
* which holding is 0 and the source follows the reset level throughout. In amplify the source
* does not depend on vcm, because a plate held at vcm plus a shift gave a false operating point
* in which the plate pulled vcm below ground through its own reset switch.
* The inductor is noiseless and shorts only at DC. At 1 MHz it is 6 Tohm against about 1 Mohm
* of plate capacitance, so it changes neither the noise nor the divider from stage output to
* plate.
.param holding=0
.param amplify1=0 amplify2=0 amplify3=0 amplify4=0 amplify5=0 amplify6=0 amplify7=0 amplify8=0
Bhold1 hold1 0 V = v(xdut.vcm) + {holding/vdd}*(amplify1 - v(xdut.vcm))*v(amp_src)
Bhold2 hold2 0 V = v(xdut.vcm) + {holding/vdd}*(amplify2 - v(xdut.vcm))*v(amp_src)
Bhold3 hold3 0 V = v(xdut.vcm) + {holding/vdd}*(amplify3 - v(xdut.vcm))*v(amp_src)
Bhold4 hold4 0 V = v(xdut.vcm) + {holding/vdd}*(amplify4 - v(xdut.vcm))*v(amp_src)
Bhold5 hold5 0 V = v(xdut.vcm) + {holding/vdd}*(amplify5 - v(xdut.vcm))*v(amp_src)
Bhold6 hold6 0 V = v(xdut.vcm) + {holding/vdd}*(amplify6 - v(xdut.vcm))*v(amp_src)
Bhold7 hold7 0 V = v(xdut.vcmb) + {holding/vdd}*(amplify7 - v(xdut.vcmb))*v(amp_src)
Bhold8 hold8 0 V = v(xdut.vcmb) + {holding/vdd}*(amplify8 - v(xdut.vcmb))*v(amp_src)
Lhold1 xdut.xcore.x2p hold1 1e6
Lhold2 xdut.xcore.x2n hold2 1e6
Lhold3 xdut.xcore.x3p hold3 1e6
Lhold4 xdut.xcore.x3n hold4 1e6
Lhold5 xdut.xcore.x4p hold5 1e6
Lhold6 xdut.xcore.x4n hold6 1e6
Lhold7 xdut.corep hold7 1e6
Lhold8 xdut.coren hold8 1e6

.control
let level = vector(10)
let held = vector(10)*0 - 1
let index = 0
let error_mv = 0
let worst_mv = 0
let tolerance_mv = 1

* AMPLIFY LEVELS
* One cycle from the calibrate operating point, stopped 2 ns before amplify ends. The plates
* drift by less than 0.1 mV over the last 10 ns of amplify.
let phase = @vamp_src[pulse]
let stop = phase[2] + phase[3] + phase[5] - 2n
save xdut.xcore.x2p xdut.xcore.x2n xdut.xcore.x3p xdut.xcore.x3n xdut.xcore.x4p xdut.xcore.x4n
+ xdut.corep xdut.coren xdut.vcm xdut.vcmb
option noinit
set transient_case = "the plate transient"
set transient_end = $&stop
tran 0.1n $&stop
.include transient_reached.inc
let last = length(time) - 1
foreach name x2p x2n x3p x3n x4p x4n corep coren vcm vcmb
  if index < 6
    set node = xdut.xcore.$name
  else
    set node = xdut.$name
  end
  let level[index] = v($node)[last]
  let index = index + 1
  if index le 8
    let value = level[index - 1]
    alterparam amplify$&index = $&value
  end
end
alterparam holding = 1

* HELD OPERATING POINT
* The reset levels are compared as well, because a false operating point moves them first.
reset
let supply = @vdda[dc]
alter @vcal_src[pulse] = [ 0 0 45n 1n 1n 53n 1 ]
alter @vamp_src[pulse] = [ $&supply $&supply 48n 1n 1n 39n 1 ]
op
let index = 0
foreach name x2p x2n x3p x3n x4p x4n corep coren vcm vcmb
  if index < 6
    set node = xdut.xcore.$name
  else
    set node = xdut.$name
  end
  let held[index] = v($node)
  let error_mv = 1e3*abs(held[index] - level[index])
  if error_mv > worst_mv
    let worst_mv = error_mv
  end
  let transient_v = level[index]
  let held_v = held[index]
  echo "transient_$name = $&transient_v"
  echo "held_$name = $&held_v"
  if error_mv > tolerance_mv
    echo "error: $name is held $&error_mv mV from its amplify level, more than $&tolerance_mv mV"
  end
  let index = index + 1
end
echo "held_error_mv = $&worst_mv"
if worst_mv > tolerance_mv
  quit 1
end
setplot const
.endc
