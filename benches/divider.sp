* divider: rail-referred trip of every trim code in DC, latch held armed
* ----------------------------------------------------------------------------
* divider.sp  DC trip of each trim code, largest and smallest step
* ----------------------------------------------------------------------------

.include ../spice/bootrailwatch.spice

* fixture
vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vclear  clearsource 0 dc {vdd}
rclear  clearsource clear 1k
vtrim4  trimsource4 0 dc 0
rtrim4  trimsource4 trim4 1k
vtrim3  trimsource3 0 dc 0
rtrim3  trimsource3 trim3 1k
vtrim2  trimsource2 0 dc 0
rtrim2  trimsource2 trim2 1k
vtrim1  trimsource1 0 dc 0
rtrim1  trimsource1 trim1 1k
vtrim0  trimsource0 0 dc 0
rtrim0  trimsource0 trim0 1k

xmacro vdd 0 trim4 trim3 trim2 trim1 trim0 clear flag bootrailwatch
xload  flag 0 0 vdd vdd flagload sky130_fd_sc_hd__inv_2
cload  flag 0 20f

.control
* At ss_cold a plain operating point can fail and fall back to a transient
* one, which leaves the chain half switched, so Newton gets more room.
option itl1=500 gminsteps=50 srcsteps=50

* The chain has switched where b1, the first inverter's output, rises above
* half of vlatch, which is the rail while clear holds the latch armed.
let low       = 0.9
let high      = 2.4
let tolerance = 0.5e-3
let trips     = vector(32)
let outside   = 0

* Code 0 searches the whole window, and every later code from 80 mV below
* to 120 mV above the trip of the code before. That holds a step of either
* sign and keeps the operating points near 320 a corner, because each one
* may fail over to ngspice's slow transient operating point at the cold and
* sf corners.
let code = 0
while code < 32
  if code > 0
    let low = trips[code - 1] - 0.08
    let high = trips[code - 1] + 0.12
  end

  * window ends
  let rail = high
  let ends = 0
  while ends < 2
    let bit = 0
    while bit < 5
      let level = rail * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
      alter vtrim$&bit dc = $&level
      let bit = bit + 1
    end
    alter vsupply dc = $&rail
    alter vclear dc = $&rail
    op
    let good = v(xmacro.xcore.xshifter.b1) lt v(xmacro.xcore.vlatch) / 2
    if ends = 0
      if good = 0
        let outside = outside + 1
      end
      let rail = low
    else
      if good = 1
        let outside = outside + 1
      end
    end
    destroy all
    let ends = ends + 1
  end

  * bisection
  let lower = low
  let upper = high
  while upper - lower > tolerance
    let rail = (lower + upper) / 2
    let bit = 0
    while bit < 5
      let level = rail * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
      alter vtrim$&bit dc = $&level
      let bit = bit + 1
    end
    alter vsupply dc = $&rail
    alter vclear dc = $&rail
    op
    if v(xmacro.xcore.xshifter.b1) < v(xmacro.xcore.vlatch) / 2
      let upper = rail
    else
      let lower = rail
    end
    destroy all
  end
  let trips[code] = (lower + upper) / 2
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
