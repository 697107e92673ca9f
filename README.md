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
`brw_restorer`, `brw_poweron`) is drawn in Magic by `layout/brw_core.tcl` and every bench
simulates it as extracted. The divider stays a schematic. The layout is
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

Every figure below comes from the `signoff run` of the clean-clone CI run
of commit 8d754c6 on 2026-12-21, with the core as extracted from its layout
and the divider as its schematic, and gives the worst value over the
specification's corners (tt, ss_cold, ff_hot, sf, fs) and the 20 mismatch
samples where a row has them. The rows of the specification are
summarised in the following table.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `iq_typical` | at most 100 nA | 3.87 nA | tt | met |
| `iq_fast_hot` (stretch) | at most 300 nA | 360 nA | ff_hot | missed, gates nothing |
| `trim_step` | at most 25 mV | 20.7 mV | sf (20.3 at ff_hot, 17.0 at tt, 16.6 at ss_cold, 14.2 at fs) | met |
| `trim_monotonic` | at least 0 mV | 10.7 mV | fs | met |
| `untrimmed_code` | 1 to 30 | 2 to 28 | sf, fs | met |
| `untrimmed_code_mismatch` | 1 to 30 | 8 to 15 | tt, 20 samples | met |
| `trip_trimmed` | 1.42 to 1.48 V | 1.451 to 1.465 V | all corners, 27 C | met, core extracted |
| `trip_over_temperature` | 1.33 to 1.57 V | 1.418 to 1.520 V | sf 0 C, fs 70 C | met |
| `trip_over_temperature_stretch` | 1.40 to 1.50 V | 1.520 V | fs, 70 C | missed by 20 mV, gates nothing |
| `dip_sets_flag` | at most 3 ms | 1.90 ms | ss_cold | met |
| `no_false_set` | at most 0.18 V | 16 uV | ff_hot | met |
| `flag_holds` | at least 1.62 V | 1.80 V | every corner | met |
| `ramp_sets_flag` | at least 1.62 V | 1.80 V | every corner | met |
| `function_typical` | 0 errors | 0 | tt | met |
| `function_every_corner` | 0 errors | 0 | every corner | met |
| `model_agreement` | at most 15 mV | 10.4 mV | sf (tt 4.7, ss_cold 7.1, ff_hot 7.4, fs 2.1) | met in standalone `model` bench runs of this revision, not in that CI run |

The project's own rows, from the cases of the design review, are given in
the following table.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `outage_sets_flag` | at least 1.45 V | 0.4 nV | ss_cold, 10 us outage (sf 1.2 nV) | missed, pending; 100 us and 1 ms met everywhere |
| `rise_no_false_set` | at most 0.18 V | 5.9 uV | ff_hot | met |
| `fall_no_false_set` | at most 0.18 V | 0.2 uV | tt | met |
| `step_trip_agreement` | at most 5 mV | 40.4 mV | ss_cold (sf 14.1 mV, others under 0.3 mV) | missed, pending |

The trim on the Verilog-A model over 1,000 mismatch parts at each corner
(`make population` of this revision, `doc/population.rst`) put every
trimmed part inside 1.42 to 1.48 V, but 106 parts at fs cannot be trimmed
(no code sets the flag at 1.45 V) and 2 at sf (every code sets it); this
is listed in `signoff/pending`. The datasheet, `doc/datasheet.rst`, gives
the characteristics at each corner with the run that made each figure.

The trim codes found at 1.45 V and 27 C are 11, 14, 10, 2 and 28 at tt,
ss_cold, ff_hot, sf and fs. The drawn core `brw_core` is 55.6 x 46.6 um
(2593 um2), clean in Magic and KLayout DRC, matched in LVS, and meets
`core_function` at every corner extracted (`signoff run
signoff/brw_core.toml` ends in `SIGNOFF PASS`). That run of `.ci/run`,
both sign-off runs and their faults included, took about 14 minutes (849 s
of `make test`) on the 8-core machine.

## 3. Set-up

```
make          # netlists the schematics, draws the core and runs the whole circuit at tt
make test     # tcltest suite, signoff run on both configurations, then the pending list
```

The project needs `signoff`, the sign-off command installed on the
machine, as well as xschem, ngspice, OpenVAF, Magic, netgen, KLayout and the SKY130
kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and
only `SIGNOFF PASS` is signed off. Items not met yet are listed in
`signoff/pending` with their figures and reasons.

`make model` compiles the Verilog-A model with OpenVAF into
`build/model/bootrailwatch.osdi`, which the `model` bench and the
population load.

Other make targets record design runs outside CI: `make form` (the
threshold form over temperature), `make gmin` (the trim and the slow
falling trip at ss_cold with `gmin` 1e-17 against 1e-19), `make crossings`
(the whole-circuit sequence and the rail events at slow and cold, fast and
hot at the lowest rail, and passives against devices) and `make picture`
(the layout picture), with results in `doc/review_runs.rst`. For the
datasheet, `make characterize` measures currents, energies, dip response
and the shortest dip and clear at the five corners, `make curves` writes
the tables in `doc/curves/` from the divider, temperature and
characterisation runs, `make plots` draws the datasheet's PNG plots from
those tables with gnuplot (Debian's `gnuplot-nox`), and `make population`
runs the production trim on the model over 1,000 mismatch samples at each
corner and writes `doc/population.rst`.

## 4. Layout of the project

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: `brw_divider` (with its size table and writer), `brw_input`, `brw_shifter`, `brw_latch`, `brw_restorer` |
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
