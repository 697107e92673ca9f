.. ----------------------------------------------------------------------------
.. failures.rst  design notes and failures, one short entry each
.. ----------------------------------------------------------------------------

=============================
Design notes and failures
=============================

Each entry gives what was seen, its cause and the fix or the reason for
none. Figures name the run that made them. Runs marked "standalone" used the
Makefile's own header (the kit's ``.lib`` section, typical passives) rather
than ``signoff sim``.

1. Threshold form
=================

Both forms of the input stage were simulated by ``make form``
(``benches/threshold_form.tcl``) with an ideal sense ratio, so that the
figures belong to the stage and its divider alone. Form A is the stage as
built: the load's source on the rail and its gate on 0.5526 of the rail,
the nfet 24 um in two fingers, sense at 0.1265 of the rail (code 11). Form
B has the load's gate on its source and a divider whose lower section is
``pfet_01v8_lvt`` and upper section ``pfet_01v8``, sized for 1.45 V at tt
and 27 C.

The trip in volts (the rail at which ``n0`` crosses half the rail) is given
in the following table (``make form``).

======  ======  ======  ======  ======  ======  ======
Corner  A, 0 C  A, 27   A, 70   B, 0 C  B, 27   B, 70
======  ======  ======  ======  ======  ======  ======
tt      1.478   1.487   1.510   2.643   1.450   0.820
sf      1.752   1.781   1.821   0.239   0.258   0.307
fs      1.240   1.236   1.238   34.3    11.1    3.02
======  ======  ======  ======  ======  ======  ======

Form A is kept. Its drift at tt is -9 and +23 mV from 27 C, inside the
specification's 120 mV and its 50 mV stretch, and its sf and fs spread at
27 C (+0.29 and -0.25 V) fits a 5-bit trim range. Form B fails on both
counts. Its two divider sections leak with activation energies so far
apart that the sense ratio moves the trip by 1.8 V over temperature at tt,
and the process corners move the two sections in opposite directions, so
no trim range holds its sf and fs trips. The plain stage's switching point
rises from 0.28 to 0.36 V between 27 and 70 C at tt, as the plan
predicted.

An earlier form A, with the load's gate on 0.6 of the rail and a 4 um
nfet, drifted +29 and -43 mV at tt over the same range (``make form``,
first circuit). The gate was moved to 0.55 of the rail for speed
(entry 8).

2. Leakage of narrow lvt units
==============================

The first tap string of twenty ``pfet_01v8_lvt`` units of W = 20 um, L =
0.35 um carried 2.4 nA at tt and 1.8 V, not the 10 nA expected. The unit
leakage had been taken from a W = 1 um device (4.6e-10 A/um at 0.1 V),
whose narrow-width effect makes it leak four times more per micron than a
W = 20 um unit (1.2e-10 A/um). Strings are now sized from wide-unit
figures, and the quiescent current at tt is 3.1 nA (``signoff sim idle``).

3. Input load sourced from a tap
================================

With the load's source on tap t1 and its gate on ``vss`` (the plan's
baseline), t1 sat at 0.673 V instead of 0.72 V at 1.8 V and tt. The
stage's 160 pA took 7% of the 2.4 nA string, and the units, at 90 mV each,
are nearly saturated, so a small change of current moves their voltage a
lot. The loss of t1 weakened the load, which held ``n0`` low, so the
second clear of the whole-circuit sequence failed (standalone sequence at
tt, code 15). Fix: the load's source is on ``vlatch`` and its gate on a
tap below it, so the stage's current no longer flows through a tap.

4. Load gate on a latch tap
===========================

With the load's gate on latch tap t1, the trim search at tt returned code
16 with a trip of 1.554 V, and code 13 read set at 1.45 V while code 15
read clear. When ``n0`` sits mid-swing the first shifting inverter conducts
through, its tap t2 sags, and the soft string carries the sag down to t1
(24 mV at 1.45 V), which strengthens the load: positive feedback, so the
decision depended on the operating point's history. Fix: the load's gate
is driven by ``bias``, a node of the sense divider at 0.6 of the rail. A
divider node carries no DC load, and it tracks the sense taps by ratio.

5. DC trip criterion
====================

The ``divider`` bench first took each code's trip where ``n0`` crosses half
the rail. The trim bisection through the whole circuit gave trips 13 to
26 mV lower, rising with the code (codes 10, 13, 20 and 21, standalone at
tt), because the stage's transition spans tens of millivolts of rail and
the chain decides where ``n0`` reaches the first inverter's threshold. The
bench then took the rail at which ``b4`` falls below half of its tap, and
its trips agreed with the bisection within 4 mV (1.4645 against 1.4640 V
at code 10, 1.5294 against 1.5310 V at code 13). Once the later inverters
ran from taps that sag together while they switch, their DC solution near
the trip was no longer unique, so the bench now takes the rail at which
``b1``, the first inverter's output, rises above half of ``vlatch``. The
search method is given in entry 13.

6. Corner spread and the trim range
===================================

At 27 C the sf corner raises a code's trip by about 0.18 V and fs lowers it
by 0.19 to 0.39 V, more at high codes (``divider`` bench at every corner).
The divider is graded so that code 0 trips near 1.24 V and code 31 near
1.88 V at tt, which leaves code 2 as the sf code and code 28 or 29 as the
fs code at 1.45 V.

7. Divider lag after a rail step
================================

At tt a step of the rail from 1.8 to 1.62 V in 1 us set the flag (peak
1.62 V, ``signoff sim events``). The divider is an RC line of 162 units
whose wells load every node to ``vss``, with a time constant near 0.6 ms at
tt. After the step ``bias`` and ``sense`` stay near their old values, the
load weakens and the stage trips. At ss_cold the same line settles in
about 100 ms, so after power-up ``sense`` was still at 0.03 V when the dip
came and the dip went unseen.

Fix: every divider node carries a MIM capacitor to ``vdd`` of
C_well k / (1 - k), with k the node's ratio, which makes it follow a rail
step at once. Nodes whose capacitor would be under 2 fF are left bare,
because the smallest MIM capacitor (1 um square) is 2.6 fF, so 101 of the
162 nodes are compensated. The same is done on the latch's tap string
toward ``vlatch`` (13 of 19 nodes), whose MOS decoupling caps are removed
because they held the taps low while the latch released. With the fix the
step to 1.62 V leaves the flag at 6 nV at tt and the dip sets it in 0.54 ms
(standalone ``events`` at tt).

8. Slow dip at ss_cold
======================

At ss_cold (0 C) the input stage's leakage is so small that ``n0`` takes
milliseconds to fall from the rail to the first inverter's threshold after
a dip to 1.25 V. The attempts on ``dip_sets_flag`` at ss_cold are given in
the following table.

=======  =====================================================  ==============  ======================================
Attempt  Change                                                 Dip to flag     Run
=======  =====================================================  ==============  ======================================
1        none (divider uncompensated, load gate 0.4 below)      4.10 ms         ``signoff run``, first circuit
2        MIM compensation of entry 7                            none in 10 ms   ``signoff run``, second circuit
3        input pair scaled 6 to 8 times at L = 1 um             7.0 to 9.8 ms   standalone ``events`` at ss_cold
4        load gate 0.45 of the rail below its source, input     6.29 ms         ``signoff run``, third circuit
         nfet 24 um in two fingers                                              (2.38 ms standalone, typical passives)
5        dummy load on ``trip`` (entry 10), first inverter on   1.77 ms         standalone ``events`` with the
         ``vlatch`` (entry 11)                                                  sign-off header of ss_cold
6        first inverter on its own latch output (entry 12)      1.44 ms         ``signoff run``, final circuit
=======  =====================================================  ==============  ======================================

The first attempt was fast only because the uncompensated divider left
``sense`` high after the step, which also caused the false set of entry 7.
Compensation brought ``sense`` down with the rail and the stage's current
with it. Scaling the input pair gave little, because the trip code fell
with it and the current at the trip is set by the load. Driving the load
harder (attempt 4) raises the current at the trip about seven times, and
the two-finger drain keeps the load on ``n0`` small. The sign-off corner
adds high MIM capacitance, which over-compensates ``bias`` and took back
most of that gain, until the dummy load of attempt 5 gave ``bias`` a steady
capacitance of its own.

9. Trim step at the hot and sf corners
======================================

A code's step in rail voltage is wider at ff_hot than at tt by a factor of
1.1 to 1.3, and wider again at sf. The range must still reach the fs trip
at 1.45 V, so the steps cannot simply shrink. The attempts on
``trim_step`` are given in the following table.

=======  =====================================================  =====================  ================================
Attempt  Change                                                 Worst step             Run
=======  =====================================================  =====================  ================================
1        uniform 22.6 mV steps at tt (first input stage)        28.0 mV at ff_hot      standalone ``divider`` at ff
2        steps graded 23.6 to 18.7 mV from a linear model of    28.7 mV at ff_hot,     ``signoff run``, second circuit
         the ff_hot widening                                    49.4 mV at sf
3        load gate 0.45 below its source, steps graded from     25.3 mV at ff_hot,     ``signoff run``, sixth circuit
         the measured ff_hot widening                           29.0 mV at sf
4        tap units 6 to 20 widened by 4%, first inverter on     24.4 mV at ff_hot,     ``signoff run``, seventh circuit,
         its own latch output (entry 12)                        26.7 mV at sf          and standalone ``divider`` at sf
=======  =====================================================  =====================  ================================

The row is met at tt, ss_cold, ff_hot and fs and missed at sf. Narrowing
the sf steps to 25 mV would take the tt steps to about 17.5 mV, and the
range would then stop short of the fs trip at 1.45 V, which fails
``untrimmed_code`` at fs instead.

10. Kick on bias at a clear
===========================

At ss_cold the clear of the whole-circuit sequence failed twice (flag
1.62 V after the clear, ``signoff run``, third circuit). When the latch
releases, ``vlatch`` steps from 0 to the rail, and the load's gate
capacitance carries that step onto ``bias`` (from 0.92 to 1.19 V at
1.62 V). The divider's time constant at 0 C is far longer than the clear,
so the load stayed weak and ``n0`` low. Fix: a dummy of the load, gate on
``bias`` and drain, source and well on ``trip``, which steps the other way,
so the two charges cancel.

11. First inverter drains its tap
=================================

With the kick removed, the ss_cold clear worked but the dip after it went
unseen. While ``n0`` rose slowly through mid-rail the first shifting
inverter conducted through for about 2 ms and pulled tap t2 from 0.88 to
0.27 V. The tap string carries about 10 pA at 0 C, so t2 was still at
0.6 V when the dip came and the inverter had no supply to pass it on.
Fix: the first inverter runs from ``vlatch``, which the latch holds stiff,
and t2 is no longer a tap. The other three inverters see fast edges and
stay on t3 to t5. With entries 10 and 11 the sequence at ss_cold has no
wrong flag level and the dip sets the flag in 1.77 ms (standalone
``function`` and ``events`` with the sign-off header of ss_cold).

12. Two operating points near the trip
======================================

With the first inverter on ``vlatch``, the ``divider`` bench at tt gave a
41.5 mV step at code 26 and a 4.4 mV step at code 27 (``signoff run``,
fourth circuit). At 1.82 V and code 27 the circuit had two DC solutions,
``n0`` at 0.67 V or at 1.23 V, and the bisection found the trip 19 mV above
its neighbours' line. While ``n0`` sits mid-rail the first inverter
conducts through about a microampere, ``vlatch`` droops, the load's source
drops with it, and ``n0`` falls further.

A stiffer latch pull-up (W = 10 um, L = 0.15 um) cleared tt (steps 19.3 to
22.3 mV, standalone ``divider``), but at sf above 1.9 V the droop was still
10 mV at 1.1 uA and the trip of code 20 read 6.6 mV below that of code 19
(standalone ``divider`` at sf). Moving the first inverter off ``vlatch``
removed the second solution there (standalone operating points at sf, code
20, 1.96 to 2.02 V). Fix: the latch has a second inverter, driven by
``trip`` like the first, whose output ``vshift`` supplies the first shifting
inverter alone. Its crowbar current no longer touches the load's source,
and every stage is still cut off by a trip.

13. Operating points at the cold and sf corners
===============================================

The ``divider`` bench first bisected each code's trip with separate
operating points. At ss_cold and sf up to 89 of about 900 points failed
Newton, gmin stepping and source stepping, and ngspice fell back to a
transient operating point of 10 us, which cannot settle strings whose time
constants reach seconds, so some decisions were wrong (steps of -77 and
+98 mV at ss_cold, first circuit). Two runs stopped altogether: ngspice
sat in the transient fallback for over ten minutes, at sf in one revision
and at ss_cold, code 7, 1.3557 V, in another. The fallback could not be
made safe, since a longer or coarser transient gave wrong trips at every
other code (standalone ``divider`` at ss_cold).

Fix: each code's rail now falls in one DC sweep of 2 mV steps, every point
starting from the one above, over a window from 80 mV above to 40 mV below
the trip of the code before. Only the first point of each sweep is a fresh
operating point. The trip is interpolated between the two points where
``b1`` switches, so it is good to about 1 mV and a step to about 2 mV.
A corner takes 2.5 minutes at tt and 5 to 6 minutes at ss_cold and sf
(standalone ``divider``), and no run has stopped since.
