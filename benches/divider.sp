* divider: rail-referred trip of every trim code in DC, latch held armed
* ----------------------------------------------------------------------------
* divider.sp  DC trip of each trim code, largest and smallest step
* ----------------------------------------------------------------------------

.include ../spice/bootrailwatch.spice

* fixture: each trim pin reaches the rail or ground through 1 kohm, the
* other resistor being open, so that a set bit follows the swept rail
vsupply    supply 0 dc {vdd}
rsupply    supply vdd 1
rclear     supply clear 1k
rtrimhigh4 supply trim4 1e15
rtrimlow4  trim4 0 1k
rtrimhigh3 supply trim3 1e15
rtrimlow3  trim3 0 1k
rtrimhigh2 supply trim2 1e15
rtrimlow2  trim2 0 1k
rtrimhigh1 supply trim1 1e15
rtrimlow1  trim1 0 1k
rtrimhigh0 supply trim0 1e15
rtrimlow0  trim0 0 1k

xmacro vdd 0 trim4 trim3 trim2 trim1 trim0 clear flag bootrailwatch
xload  flag 0 0 vdd vdd flagload sky130_fd_sc_hd__inv_2
cload  flag 0 20f

.control
* Each code's rail falls in a DC sweep of 2 mV steps, every point starting
* from the one above, because separate operating points at ss_cold and sf
* can fail over to ngspice's transient operating point, which is slow and
* once hung. The trip is where n0 falls through half of vlatch, which is the
* rail while clear holds the latch armed. n0 moves smoothly there, so the
* interpolated trip is good to a fraction of a mV, while past that point
* the chain flips within one step and Newton can settle on a false solution
* with bias several percent off its ratio.
let step    = 2e-3
let trips   = vector(32)
let outside = 0

* Code 0 sweeps 1.7 to 1.0 V, and every later code from 80 mV above to
* 40 mV below the trip of the code before, which holds a step of either
* sign.
let code = 0
while code < 32
  let high = 1.7
  let low = 1.0
  if code > 0
    let high = trips[code - 1] + 0.08
    let low = trips[code - 1] - 0.04
  end

  let bit = 0
  while bit < 5
    let weight = floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))
    let upper = 1e15 - weight * (1e15 - 1e3)
    let lower = 1e3 + weight * (1e15 - 1e3)
    alter rtrimhigh$&bit = $&upper
    alter rtrimlow$&bit = $&lower
    let bit = bit + 1
  end

  dc vsupply $&high $&low -$&step
  let margin = v(xmacro.xcore.n0) - v(xmacro.xcore.vlatch) / 2
  let last = length(margin) - 1
  if margin[0] lt 0
    let outside = outside + 1
  end
  if margin[last] gt 0
    let outside = outside + 1
  end
  meas dc crossing when margin=0 fall=1
  let trips[code] = crossing
  destroy all
  let code = code + 1
end

* steps in mV, largest and smallest
let steps = (trips[1,31] - trips[0,30]) * 1000
print trips
print steps
if outside = 0
  let step_max_mv = vecmax(steps)
  let step_min_mv = vecmin(steps)
  let code0_trip_v = trips[0]
  let code31_trip_v = trips[31]
  print step_max_mv step_min_mv code0_trip_v code31_trip_v
else
  echo divider: $&outside window ends gave the wrong state, so no step is printed
end
.endc

.end
