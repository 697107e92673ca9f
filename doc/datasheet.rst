.. ----------------------------------------------------------------------------
.. datasheet.rst  bootrailwatch datasheet
.. ----------------------------------------------------------------------------

==========================================================
bootrailwatch: latched brown-out monitor for a 1.8 V rail
==========================================================

1. Design
=========

bootrailwatch watches the 1.8 V always-on rail and sets a flag when the rail
falls below a production-trimmed trip of 1.45 V. The flag holds until the
always-on logic clears it, so firmware can read on wake whether the rail
dipped while the core slept. The macro is built in SKY130 with the 1.8 V
devices and runs from the rail that it watches, with no reference and no
bias circuit.

A 5-bit trimmable string of off-state ``pfet_01v8_lvt`` units divides the
rail. Its selected tap (``sense``) drives an ``nfet_01v8`` common source,
cascoded, against an off-state ``pfet_01v8`` load whose gate sits on
``bias``, a node of the same string at half the rail. The balance of the
two subthreshold currents is the threshold. The first inverter switches
where ``n0`` is about 0.12 V below the rail at every corner, because its
pull-down is an off-state lvt pfet matched to its lvt pull-up, and a
feedback nfet then takes ``n0`` down, so the stage decides and never rests
in its middle range. Three more inverters lift the decision to the rail,
and the restorer makes the flag and takes the clear. The latch inverter's
output supplies the input stage and the inverters, so a trip removes every
stage's supply and the macro draws only leakage until a clear arrives.
During a clear ``n0`` is held at the rail, so every decision after a clear
is a falling one, whatever came before. Every divider node carries a pair
of MIM capacitors in its ratio, so that a rail step lands ``sense`` and
``bias`` on their ratio at once. A power-on set keeps one bit that a fall
of the rail below 0.7 to 1.1 V resets, and on the next rise it sets the
flag, so every loss of the rail is reported.

The comparator-latch core is drawn in Magic; the divider is a schematic.
Every figure below says whether it comes from transistors (the divider's
schematic with the core as extracted from its layout) or from the model,
and names the run that made it. The figures of the specification's rows at
every corner are on the results page, ``results.rst``, written by ``make
results`` from the sign-off reports of the run that it names; this sheet
cites that page for them. "This revision" means the circuits of this
sheet, which the make targets named ran on.

2. Pins
=======

The pins are listed in the following table.

======================  =========  ===================  ====================================================
Pin                     Direction  Level                Function
======================  =========  ===================  ====================================================
``vdd``                 supply     1.62 to 1.98 V       monitored always-on rail and the only supply
``vss``                 ground     0 V
``trim4``..``trim0``    input      ``vss`` or ``vdd``   trim code, static; a higher code gives a higher trip
``clear``               input      ``vss`` or ``vdd``   high clears the flag; held for 5 ms
``flag``                output     ``vss`` or ``vdd``   high once the rail has fallen below the trip since
                                                        the last clear, after power-up and after any loss
                                                        of the rail
======================  =========  ===================  ====================================================

``clear`` is active high, so the always-on logic, which is low while it
powers up, lets the flag come up set. A power-up ramp from 0 V to 1.8 V in
100 us leaves the flag set at every corner (row ``ramp_sets_flag`` on the
results page).

3. Electrical characteristics
=============================

3.1 Conditions
--------------

The corners are given in the following table. Every figure at 27 C with a
code uses the code that the trim procedure found at that corner.

========  =======  ============  =====  ======
Corner    Devices  R and C       Temp   Rail
========  =======  ============  =====  ======
tt        tt       typical       27 C   1.80 V
ss_cold   ss       high          0 C    1.62 V
ff_hot    ff       low           70 C   1.98 V
sf        sf       typical       27 C   1.80 V
fs        fs       typical       27 C   1.80 V
========  =======  ============  =====  ======

3.2 Trip and trim
-----------------

The trip is the rail at which the flag sets while the rail falls at
1 mV/ms from an armed part. The trimmed trip at 27 C, the trip from 0 to
70 C with the 27 C code held, the trim step and the codes found are rows of
the specification, and their figures at each corner are on the results
page. The codes that the trim found at 1.45 V and 27 C are 12, 14, 10, 2
and 29 at tt, ss_cold, ff_hot, sf and fs (transistors, standalone ``trim``
runs of this revision).

The slow falling trip of every code is shown in ``trip_code.png`` and the
trip over temperature with the 27 C code in ``trip_temperature.png``
(transistors, ``make curves`` of this revision). Each code's part is
powered up and cleared at 1.8 V, as in use, the rail falls in 1 us per mV
to 50 mV above the trip of the code below, and the trip is read on the
ramp from there; where that start lies above 1.8 V, the part is powered up
and cleared at the start itself. In those runs the steps lie between
9.4 mV (ss_cold) and 19.7 mV (sf), and every code trips above the one
below it.

.. image:: trip_code.png

.. image:: trip_temperature.png

The divider's ratio moves from its capacitors' to its string's over
hundreds of milliseconds after power-up at the corners whose pfets are
slow: at ss and 27 C ``sense`` rises by 3.3 mV from 5 ms to 500 ms after
power-up, and at sf by 4.5 mV over 2 s (transistors, standalone
transients on the schematic core of this revision). The trim therefore
opens with a 300 ms clear (section 4), and a trip read soon after power-up
at those corners lies up to 20 mV below that of a settled part.

3.3 Supply current
------------------

The current drawn from ``vdd`` at the corner's own rail, 5 ms after a
clear or after a dip that set the flag, averaged over 2 ms, is given in the
following table (transistors, ``make characterize`` of this revision).

========  ==========  ==========
Corner    Flag clear  Flag set
========  ==========  ==========
tt        3.52 nA     2.54 nA
ss_cold   0.074 nA    0.007 nA
ff_hot    352 nA      529 nA
sf        0.27 nA     0.39 nA
fs        152 nA      28.9 nA
========  ==========  ==========

The specification's 100 nA at tt (``iq_typical``) and the stretch figure
of 300 nA at ff_hot (``iq_fast_hot``, missed) are rows of the results page.

Near the trip the first stage adds nothing measurable: held anywhere from
1 to 50 mV above its slow falling trip, the armed macro draws no more than
it draws 200 mV above it (row ``near_trip_excess``, results page), and
``n0`` rests no lower than 0.91 of ``vlatch`` before the stage decides.
Transients held 25 and 40 mV above the trip for 200 ms draw 2.772 and
2.798 nA at tt, equal to the DC sweep at the same rails (transistors,
``make near-trip-hold`` of this revision; section 4 of the design-review
runs gives tt, fs and ss_cold).

3.4 Rail events
---------------

A step of the rail from 1.8 V to 1.25 V in 1 us, right after a 5 ms clear,
must set the flag within 3 ms; 5 ms at 1.62 V must set nothing; a set flag
must hold at 1.80 V for 5 ms. Their figures are rows of the results page
(``dip_sets_flag``, ``no_false_set``, ``flag_holds``).

The time from a step of the rail from 1.8 V to a level below the slow
falling trip of the trimmed code to the flag set, on a part powered up and
cleared 5 ms before the step (a 100 us ramp to 1.8 V, a 5 ms clear, then
the step at once), is given in the following table and in
``dip_depth.png`` (transistors, ``make characterize`` of this revision). A
dash means that the flag had not set 20 ms after the step. The table
describes such a freshly powered part. A part whose divider has settled at
its rail (section 3.2), as a part in use has, sets sooner at tt, ss_cold
and sf. The set times at fs are withdrawn from the table and the plot,
because a later run of the same steps at fs on this revision's netlist did
not reproduce them. Those steps on settled parts and that fs run were run
outside the project's recorded runs, and no figure of theirs is given here.

========  ========  ========  ========  ========  ========  ========
Corner    5 mV      10 mV     20 mV     50 mV     100 mV    200 mV
========  ========  ========  ========  ========  ========  ========
tt        10.58 ms  4.92 ms   0.13 ms   0.062 ms  0.042 ms  0.056 ms
ss_cold   --        --        --        0.99 ms   0.60 ms   0.66 ms
ff_hot    0.014 ms  0.012 ms  0.009 ms  0.007 ms  0.005 ms  0.006 ms
sf        --        17.95 ms  0.47 ms   0.17 ms   0.13 ms   0.13 ms
========  ========  ========  ========  ========  ========  ========

.. image:: dip_depth.png

The shortest dip from 1.8 V to 1.25 V, with 1 us edges, that sets the flag
on a part powered up and cleared 5 ms before the dip is 14.7 us at tt,
297 us at ss_cold, 1 us or less at ff_hot, 58 us at sf and 2.1 us at fs
(transistors, ``make characterize``, bisected to 10 %).

Every total loss of the rail sets the flag: outages at 0 V of 1 us, 10 us,
100 us and 1 ms ended by a 100 us ramp, and a 10 us outage ended by ramps of
1 us and 10 ms (row ``outage_sets_flag``). The power-on set is disarmed by
a fall of the rail below 0.71 to 1.13 V, depending on the corner and on
the rail before the fall, against a level of 0.31 to 0.51 V below which the
latch alone cannot hold its state, and a fall from 1.98 to 1.62 V and back
100 us later sets nothing (row ``dip_pair_no_false_set``). A step of 1 us
between 1.62 and 1.98 V either way sets nothing either
(``rise_no_false_set``, ``fall_no_false_set``).

A part must power up to 1.62 V or more before its first clear. Powered up
only to 1.23 V at fs, the power-on set does not fully let go of ``trip``,
and the flag sets again when the clear ends, as it still does at 1.33 V;
powered up to 1.38 V it arms (``divider`` bench and a standalone transient
at fs, design notes, entry 36). A part cleared below about 1.35 V after
its power-up can therefore keep its flag.

3.5 Clear and energy
--------------------

A clear of 1 us or less already leaves the flag clear at the corner's own
rail, from a set flag, at every corner (transistors, ``make characterize``),
because the clear holds ``n0`` at the rail and the stage decides afresh
when it ends. The clear width of 5 ms holds the trim's settling, not the
part. A clear at 1.62 V after the part has been latched for 1 s leaves the
flag clear (row ``clear_after_long_trip``).

The energy of one trip and of one clear is given in the following table
(transistors, ``make energy`` of this revision). Both are taken on the trim
probe's conditions: the rail held at 1.45 V, a trip made by stepping the
code from 0 to 31, and a 5 ms clear with code 0. Each is the energy drawn
from ``vdd`` over a window of 5 ms (10 ms for the clear) less the leakage
of the state that the event leaves over that window, so a clear whose
window leaks less than the state it leaves reads negative.

========  ========  ========
Corner    Trip      Clear
========  ========  ========
tt        0.87 pJ   1.90 pJ
ss_cold   0.78 pJ   1.99 pJ
ff_hot    1.51 pJ   -0.45 pJ
sf        0.81 pJ   1.90 pJ
fs        6.01 pJ   1.82 pJ
========  ========  ========

Every trip and clear stays within 20 pJ. In the last revision the trip cost
18.5 pJ at tt and 197 pJ at ss_cold, nearly all of it through the first
inverter while ``n0`` crossed slowly.

4. Trim flow
============

The trim runs at 27 C with the rail held at 1.45 V. A tester drives the
trim pins and ``clear`` and reads ``flag`` on a line protocol, whose
commands are given in the following table.

=============  ====================================================  ============
Command        Action                                                Reply
=============  ====================================================  ============
``rail V``     moves the rail to V volts                             ``ok``
``code N``     sets the trim pins to code N (0 to 31)                ``ok``
``clear S``    holds ``clear`` high for S seconds                    ``ok``
``flag S``     waits S seconds and reads the flag                    ``flag 0`` or ``flag 1``
=============  ====================================================  ============

The search opens with one 300 ms clear at the held rail, which lets the
divider settle after power-up. A probe then sets a code, clears for 5 ms
and reads the flag after a wait of 5 ms. The procedure checks that code 0
reads clear and code 31 set, then searches for the lowest code that sets
in five probes, and probes that code and the one below it again. A tie,
where a code's two reads differ, keeps the higher code, because it has
read set at least once. A part takes the 300 ms clear and 9 probes, 390 ms
after its power-up ramp. Any reply outside the protocol stops the trim with
an error and no code.

The reads repeat: the ``trim`` bench reads the found code and the one below
three more times each in turn, and every read agrees with the search at
every corner (row ``trim_reads_agree``). A probe starts the same whether
the probe before it latched the part or not, because the clear holds
``n0`` at the rail.

4.1 Population
--------------

The trim was run on the model over 1,000 parts at each corner in the last
revision (``make population``, recorded in ``population.rst``), on that
revision's model and circuit, before the first stage's decision, the
power-on set and the trim's 300 ms clear were added. It was not run again
on this revision, so the figures below describe the last one.
The model was fitted at each corner's process and 27 C, and each part
carries an offset at ``sense`` drawn with a fixed seed from a normal spread
of 7.220 mV, fitted to the codes and trimmed trips of the 20 samples
of the transistors' mismatch run at tt. The results are given in the
following table. Outside counts trimmed trips outside 1.42 to 1.48 V, and a
tie is a code whose two reads differed.

=======  =======  ===========  ======  ====  =======  ========  ========  =======  ========  ========
Corner   Trimmed  Untrimmable  Failed  Ties  Outside  Codes     Mean      Sigma    Lowest    Highest
=======  =======  ===========  ======  ====  =======  ========  ========  =======  ========  ========
tt       1000     0            0       5     0        7 to 16   1.4561 V  4.45 mV  1.4486 V  1.4659 V
ss_cold  1000     0            0       220   0        9 to 20   1.4553 V  4.31 mV  1.4459 V  1.4656 V
ff_hot   1000     0            0       0     0        6 to 14   1.4576 V  4.92 mV  1.4493 V  1.4675 V
sf       998      2            0       224   0        1 to 6    1.4442 V  6.61 mV  1.4324 V  1.4738 V
fs       894      106          0       0     0        21 to 31  1.4555 V  3.39 mV  1.4497 V  1.4624 V
=======  =======  ===========  ======  ====  =======  ========  ========  =======  ========  ========

Every part that was trimmed lies inside 1.42 to 1.48 V. At fs 106 parts,
those with an offset above about +8.7 mV, read clear at code 31 and cannot be
trimmed, because the nominal fs part trimmed to code 28, and at sf 2 parts
read set at code 0 (design notes, entry 27). In this revision the nominal
fs part trims to code 29 and the sf part to code 2, so the range is no
wider, and the ties of that run came from reads that depended on the
probes before them, which this revision's precharge and settling clear
remove (design notes, entries 33 and 34).

5. Model
========

5.1 Equations
-------------

``model/bootrailwatch.va`` has the macro's pins and holds every state as
continuous-time equations, with no events. With ``V`` the rail and ``c``
the code read from the trim pins, ``sense = k(c) V - offset`` and
``bias = kb V``; ``armed`` is 1 with ``clear`` low and 0 with it high,
through a smooth step. ``F(x) = ln(1 + exp(x))`` and
``f(x) = 1 - exp(-x / Ut)``.

- Stage: the nfet sinks ``s F((sense - Vtn) / (2 nn Ut))^2 D f(n0)`` and
  the load sources ``s exp(log_ratio) F((vlatch - bias - Vtp) / (2 np Ut))^2
  f(vlatch - n0) / (D f(Vsw))``, with ``D = exp((n0 - vlatch + Vsw) / Vd)``
  and ``s = In exp((V - Vr) / Vs)``. The two balance where ``n0`` lies
  ``Vsw`` below ``vlatch``, the fold that the fit reads, and ``Vd`` gives
  the stage its finite gain. ``n0`` integrates the difference on
  ``cap_n0``.
- First inverter: its pfet, on ``vlatch - n0``, sources
  ``Ib d / (1 + d / on_ratio) f(vlatch - b1)`` into ``b1``, where ``d`` is
  the square of ``F`` at its overdrive over that at ``Vsw``, and the
  leaking pull-down sinks ``Ib f(b1)``. The current limit of the drawn
  inverter is the bound at ``on_ratio`` times the leakage.
- Feedback: with the part armed, ``b1`` pulls ``n0`` down by
  ``Ifb F((b1 - Vtfb) / (2 nfb Ut))^2 f(n0)``, so that ``n0`` leaves the
  fold once ``b1`` has risen. With ``clear`` high, ``n0`` is precharged to
  ``vlatch`` and ``b1`` to 0.
- Chain, latch and restorer: ``b4`` follows ``0.95 vlatch`` while ``b1``
  lies below 0.375 of ``vlatch`` and 0 above it, with the chain's time
  constant; ``trip`` follows the NOR of ``b4`` and ``clear``, or the
  power-on set, ``vlatch`` the inverse of ``trip``, and ``flag`` the level
  of ``trip``, each through a smooth step.
- Power-on set: a state ``pending`` rises while the rail lies below
  ``v_reset`` and falls once the rail is above it, ``trip`` is high and
  ``vlatch`` has followed it down; while it is up, it holds ``trip`` high.

5.2 Fit
-------

The ``model`` bench fits every parameter at the corner it runs at, from
the divider and the core simulated alone:

- the divider swept from 2.2 to 0.8 V at each code gives ``k(c)``, read at
  that code's own trip, and ``kb``;
- the core with ``clear`` low and ``n0`` held by a source a set drop below
  ``vlatch``, swept in ``sense`` at each rail with ``bias`` on its ratio,
  gives the fold: the highest ``sense`` at which the held ``n0`` draws no
  current, and the drop there. The EKV pair is fitted to the folds by a
  bounded simplex, ``Vsw`` is the median drop, and ``Vd`` comes from the
  levels of ``sense`` that hold ``n0`` a quarter and a half of ``Vsw``
  below ``vlatch``. The rails are first 1.3 to 1.8 V, then the 0.1 V grid
  that spans the codes' trips with 20 mV to spare, six rails at least;
- set times of the core at the trips of codes 16 and 27, powered up and
  cleared 0.3 V above, falling to the trip, then stepped in ``sense`` 3
  and 9 mV past the fold, give the stage's current and its growth with
  the rail from the time to the fold, and the first inverter's leakage
  from the time from the fold to the flag, capped at 2e3 V/s on
  ``cap_b1`` so that the snap stays within the solver's reach.

The capacitances of ``n0`` and ``b1``, the feedback's strength and the
power-on reset level, 1.1 V, are fixed, not fitted; the reset level lies
at the top of the drawn block's range of 0.7 to 1.1 V over the corners.

5.3 Agreement
-------------

The model's slow falling trip is compared with the circuit's at codes 0,
5, 10, 15, 20, 25 and 31, both on the same ramp of 1 mV/ms from a part
powered up and cleared 0.3 V above the fit's trip; the largest difference
at each corner is the row ``model_agreement`` on the results page, against
the specification's 15 mV. In standalone ``model`` bench runs of this
revision, with the Makefile's corner headers, the largest differences were
3.3 mV at tt (code 31), 13.5 mV at ss_cold (code 0, the model's trip
below the circuit's), 1.8 mV at ff_hot (code 31), 5.2 mV at sf (code 10)
and 1.1 mV at fs (code 0). At ss_cold the model's trips lie 11 mV above
the circuit's at the top codes and 13.5 mV below at code 0, where the
stage is slowest and its fold lies far above the slow trip.

The project row ``model_agreement_quick`` compares the fit's DC trip,
where the fitted divider ratio of the code meets the fitted fold, with the
circuit's slow trip at codes 3 and 28 at tt, in 3.3 minutes against 5.9
for the model bench (standalone runs at tt); a slip of the trim bus's order moves those trips by 210 to
300 mV. In standalone ``model_quick`` runs the DC trip lay 0.2 to 6.9 mV
above the slow trip at tt, ff_hot, sf and fs, and 9.1 to 15.3 mV above
it at ss_cold, which is why that row is taken at tt alone.

The model is fitted at each corner's own temperature, so it holds no law
over temperature; the population fits it again at 27 C.

6. Layout
=========

The comparator-latch core, with the power-on set, is 81.2 x 47.2 um
(3834 um2), drawn in Magic by one script that places the kit's device
cells, clean in Magic and KLayout DRC and matched in netgen LVS (82
devices and 6 ports; ``signoff run signoff/brw_core.toml``, whose figures
are on the results page). The floor plan and the pins' layers are given in
``layout.rst``. The divider is not drawn.

.. image:: brw_core.png

7. Not met
==========

The following items are not met.

- The trip read 3 ms after a step from 1.8 V differs from the slow falling
  trip by more than 5 mV at ss_cold (``step_trip_agreement``, results
  page). The cascode closed sf and cut ss_cold, but the divider's tree MIMs,
  set for the pull that ``n0`` used to give ``sense``, now leave ``sense``
  a few millivolts off its ratio after a step (design notes, entry 23).
- The trim range does not hold the mismatch spread at the skewed corners:
  on the model of the last revision, 106 of 1,000 parts at fs cannot be
  trimmed and 2 at sf (section 4.1, design notes, entry 27). This
  revision's transistors also leave mismatch samples at sf and fs outside
  the range, found in trims of mismatch samples at those corners run
  outside the project's recorded runs; the sign-off run samples mismatch
  at tt alone, where ``untrimmed_code_mismatch`` is met.
- Stretch: the quiescent current at ff_hot exceeds 300 nA, and the trip over
  temperature leaves 1.40 to 1.50 V at fs and 70 C (results page).
- The divider and the macro's top are not drawn yet, and the macro has no
  LEF.
