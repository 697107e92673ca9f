# bootrailwatch

bootrailwatch is a reference-free, latched brown-out monitor hard macro for
the 1.8 V always-on rail, in SKY130 with the 1.8 V devices. It draws a few
nanoamperes from the rail that it watches. When the rail falls below a
production-trimmed trip of 1.45 V the flag sets and stays set until the
always-on logic clears it, so firmware can read on wake whether the rail
dipped while the core slept. No bandgap or bias circuit runs.

## 1. Design

The rail is divided by a 5-bit trimmable string of 175 off-state
`pfet_01v8_lvt` units. The selected tap (`sense`) drives a leakage-mode
common-source stage, an `nfet_01v8` (W=48 L=1) against an off-state
`pfet_01v8` load (W=4 L=8) whose gate (`bias`, a node of the same string at
half the rail) sits half the rail below its source. The stage's own
switching point is the threshold, so no reference or bias circuit runs. A
cascode on the input nfet, its gate on a latch tap at 0.4 of the rail,
gives the stage enough gain that `n0` crosses its whole range within half a
millivolt of `sense`. The first inverter compares `n0` with `vshift` through
an lvt pfet against an off-state lvt pfet one hundred times wider, so it
switches where `n0` is about 0.12 V below the rail at every corner, and a
feedback nfet on its output then takes `n0` down: the first stage decides,
and `n0` never rests in its middle range. Three more inverters lift the
decision to the rail, and the restorer makes a full-swing flag and takes
the clear. The latch inverter drives `vlatch`, which sources the input
stage and tops an off-state PMOS tap string that supplies the last three
inverters (taps t3 to t5), and a second latch inverter drives `vshift`, the
supply of the first inverter. A trip removes every stage's supply, so the
macro latches and draws only leakage until a clear arrives. During a clear
`n0` is held at `vlatch` and the feedback is open, so each clear ends with
the stage at its armed end and the decision after it is a falling one,
whatever came before. A power-on set (`brw_poweron`) keeps one bit that a
fall of the rail below a reset level of 0.7 to 1.1 V resets; on the next
rise it drives `trip` high until `vlatch` has followed, so every loss of
the rail leaves the flag set.

Every divider node sits on a pair of MIM capacitors, one to each rail, in
the ratio at which the node moves with the rail, and about twenty times its
well, so that a rail step lands `sense` and `bias` on their ratio at once
at both capacitor corners. The string's own time constants reach seconds at
the slow cold corner and could not correct them. Small MIMs on the
switch tree's inner nodes balance the input nfet's gate for the codes that
select them, and `bias` carries MOS capacitors that match the load and its
dummy. A dummy of the input load on `trip` cancels the charge that the
load's gate takes when `vlatch` switches, and a second dummy (MM) cancels
the charge that the cascoded drain of the input nfet couples onto `sense`
when a clear ends a trip. A MIM capacitor from the rail to
`trip` makes `trip` lead `vlatch` on a power-up ramp, so the flag comes up
set. The tap string carries MOS decoupling capacitors and MIM ratio
capacitors toward `vlatch`.

The comparator-latch core (`brw_input`, `brw_shifter`, `brw_latch`,
`brw_restorer`, `brw_poweron`) is drawn in Magic by `layout/brw_core.tcl`
and every bench simulates it as extracted. The divider stays a schematic. The layout is
shown in `doc/brw_core.png`.

A Verilog-A model, `model/bootrailwatch.va`, compiled by OpenVAF, holds the
divider's ratio at each code, the input stage's two subthreshold currents
and their balance, the kick of `n0` onto `sense`, the chain's delay and
the latch as continuous state. The `model` bench fits it at each corner to
the divider and the core alone and compares its slow falling trip with the
whole circuit's. The datasheet is `doc/datasheet.rst`.

The block diagram is shown below.

```
            vdd
             |
   +---------+----------+        +-------------------------------------------------+
   | brw_divider         | sense  | brw_core                                        |
   | 175 lvt units,      |------->| brw_input --n0--> brw_shifter --b4--+           |
   | 5-level NMOS tree,  | bias   |  (load on vlatch)  (vshift, t3..t5) |           |
   | MIM ratio caps      |------->|        ^                 ^          v           |
   +---------------------+        |        | vlatch  vshift, t3..t5  brw_restorer --+--> flag
     ^ trim4..trim0               |   brw_latch <----- trip -+---- (NOR, clear)     |
                                  |                          +---- brw_poweron      |
                                  |                                (vdd, vlatch)    |
                                  +---------------------------------------^---------+
                                                                          clear
```

The pins are listed in the following table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V | monitored always-on rail and the only supply |
| `vss` | ground | 0 V | |
| `trim4`..`trim0` | input | `vss` or `vdd`, static | trim code, a higher code gives a higher trip |
| `clear` | input | `vss` or `vdd` | high clears the flag, held for at least 5 ms |
| `flag` | output | `vss` or `vdd` | high once the rail has fallen below the trip since the last clear, after power-up, and after any loss of the rail |

The leaf cells are xschem schematics in `xschem/`, and `brw_core` and
`bootrailwatch` are SPICE in `spice/`. `xschem/brw_divider.sch` is written
by `xschem/brw_divider.tcl` from the size table `xschem/brw_divider.sizes`
(`make xschem/brw_divider.sch`). The leaves' ports follow the plan,
adapted to the threshold form chosen: `brw_input` takes `vlatch`, `trip`
and `bias` in place of tap t1 and the decision's nodes `s8` (its cascode's
gate), `b1` and `clearb`, `brw_shifter` takes `vshift` in place of t2 and
`clear` and gives `b1`, `brw_latch` gives `vlatch`, `vshift`, t3 to t5 and
`s8`, `brw_restorer` gives `clearb`, `brw_poweron` takes `vdd`, `trip` and
`vlatch`, and `brw_divider` gives `bias` beside `sense`. The reasons are in
the design notes (`doc/failures.rst`).

## 2. Results

The figures of every row at every corner, the verdict of each sign-off run
and the run that made them are on the results page, `doc/results.rst`,
written by `make results` from that run's sign-off reports; this page
copies no figure from it. The rows are listed in the following table, with
their limits and their status in that run; the status of
`untrimmed_code_mismatch` also names the corners that the run does not
sample.

| Row | Limit | Status |
|---|---|---|
| `iq_typical` | at most 100 nA | met |
| `iq_fast_hot` (stretch) | at most 300 nA | stretch, missed |
| `trim_step` | at most 25 mV | met |
| `trim_monotonic` | at least 0 mV | met |
| `untrimmed_code` | 1 to 30 | met |
| `untrimmed_code_mismatch` | 1 to 30 | met at tt, where the run takes its 20 samples; missed at sf and fs (`trim_range_population` in `signoff/pending`) |
| `trip_trimmed` | 1.42 to 1.48 V | met |
| `trip_over_temperature` | 1.33 to 1.57 V | met |
| `trip_over_temperature_stretch` | 1.40 to 1.50 V | stretch, missed |
| `dip_sets_flag` | at most 3 ms | met |
| `no_false_set` | at most 0.18 V | met |
| `flag_holds` | at least 1.62 V | met |
| `ramp_sets_flag` | at least 1.62 V | met |
| `function_typical` | 0 errors | met |
| `function_every_corner` | 0 errors | met |
| `model_agreement` | at most 15 mV | met |
| `core_function` (drawn core) | 0 errors | met |

The project's own rows, from the cases of the design review, are listed in
the following table.

| Row | Limit | Status |
|---|---|---|
| `near_trip_excess` | at most 20 nA | met |
| `trim_reads_agree` | at most 0 | met |
| `clear_after_long_trip` | at most 0.18 V | met |
| `dip_pair_no_false_set` | at most 0.18 V | met |
| `outage_sets_flag` | at least 1.45 V | met |
| `rise_no_false_set` | at most 0.18 V | met |
| `fall_no_false_set` | at most 0.18 V | met |
| `step_trip_agreement` | at most 5 mV | pending |
| `model_agreement_quick` (tt) | at most 15 mV | met |

Items not met are in `signoff/pending` with their figures and reasons. The
datasheet, `doc/datasheet.rst`, gives the characteristics at each corner
with the run that made each figure, and the design notes,
`doc/failures.rst`, every failure met on the way with its cause and fix.
The drawn core `brw_core` is 81.2 x 47.2 um, the box that `layout/brw_core.tcl` draws (`make layout`); its layout note is
`doc/layout.rst`.

## 3. Set-up

```
make          # netlists the schematics, draws the core and runs the whole circuit at tt
make test     # tcltest suite, signoff run on both configurations, then the pending list
```

The project needs `signoff`, the sign-off command installed on the
machine, as well as xschem, ngspice, OpenVAF, Magic, netgen, KLayout and
the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and
only `SIGNOFF PASS` is signed off. Items not met yet are listed in
`signoff/pending` with their figures and reasons.

`make test` took 1806 s in the CI run of the results page. The whole
macro's rows took 1137 s, eight simulations at a time: among them 30
`trim` runs of about a minute each (20 of them mismatch samples), the
`model` bench at 6 to 11 minutes a corner and the `divider` bench at 3 to
4.5. Its planted faults took 624 s, mostly the tap fault's five `divider`
runs, two at a time, and the drawn core under a minute. That is 6 s over
the 30 minutes aimed at, with no room yet for two more configurations.

`make model` compiles the Verilog-A model with OpenVAF into
`build/model/bootrailwatch.osdi`, which the `model` bench and the
population load; the `model_quick` bench fits the stage alone and compares
its DC trip with the circuit's slow trip at codes 3 and 28.

Other make targets record design runs outside CI, in
`characterization/`: `make form` (the threshold form over temperature),
`make gmin` (the trim and the slow falling trip at ss_cold with `gmin`
1e-17 against 1e-19), `make crossings` (the whole-circuit sequence, the
rail events and the outages at slow and cold, fast and hot at the lowest
rail, and passives against devices), `make near-trip-hold` (the near-trip
DC sweep against held transients) and `make picture` (the layout
picture), with results in `doc/review_runs.rst`. For the datasheet, `make
characterize` measures currents, energies, dip response and the shortest
dip and clear at the five corners, `make energy` the trip and clear
energies alone, `make curves` writes the tables in `doc/curves/` from the
divider, temperature and characterisation runs, `make plots` draws the datasheet's PNG plots from
those tables with gnuplot (Debian's `gnuplot-nox`), and `make population`
runs the production trim on the model over 1,000 mismatch samples at each
corner and writes `doc/population.rst`. `make results RUN="text naming
the run"` writes `doc/results.rst` from the reports in `build/signoff`.

## 4. Layout of the project

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: `brw_divider` (with its size table and writer), `brw_input`, `brw_shifter`, `brw_latch`, `brw_restorer`, `brw_poweron` |
| `spice/` | `brw_core` and `bootrailwatch`, the levels above the leaves |
| `layout/` | the Magic script that draws `brw_core`, and the script of its picture |
| `benches/` | the ngspice decks and Tcl command benches that signoff runs |
| `model/` | the Verilog-A model, its block runs and its fit |
| `trim/` | the production trim procedure alone |
| `sim/` | the simulation library: the ngspice tester and the bench helpers |
| `tests/` | tcltest suite, its cases and the planted faults |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `characterization/` | design runs outside CI (characterisation, curves, temperature, threshold form, population, gmin, crossings) and their make rules |
| `doc/` | datasheet, its tables, plots and gnuplot scripts, trim population, design notes and failures, design review, recorded runs, layout picture |
