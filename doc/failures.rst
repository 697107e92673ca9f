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
(``characterization/threshold_form.tcl``) with an ideal sense ratio, so that the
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

The stage of this revision (input nfet W=48 L=1 nf=4, load W=4 L=8 with its
gate at half the rail, sense at 0.1066 of the rail) gives the form A trips
in the following table (``make form``, this revision). Its drift at tt is
-17 and +38 mV, and its sf and fs spread at 27 C is +0.21 and -0.18 V
(entries 15 and 16).

======  ======  ======  ======
Corner  0 C     27 C    70 C
======  ======  ======  ======
tt      1.433   1.450   1.489
sf      1.626   1.657   1.712
fs      1.259   1.266   1.287
======  ======  ======  ======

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
The first circuit's divider was graded so that code 0 tripped near 1.24 V
and code 31 near 1.88 V at tt, which left code 2 as the sf code and code
28 or 29 as the fs code at 1.45 V. Entry 15 grades it again.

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

14. Benches that started from an operating point
================================================

The command benches started every probe from an operating point with
``clear`` held, which the product never sees, and so missed R1 and R2 of
the design review. Fix: the simulated tester runs one transient from a
power-up through every probe, pausing at each read, and the protocol's
``clear`` and ``flag`` carry the clear width and the wait. The trip that
``trim`` and ``drift`` print is the rail at which the flag sets while the
rail falls at 1 mV/ms after a 5 ms clear at 1.8 V. On the first circuit the
new benches gave a 45.2 mV step-trip error at sf and 30.6 mV at ss_cold
(``signoff sim step_trip``, first circuit).

15. Trim step at sf and fs
==========================

The sf and fs corners move the load and the input nfet the opposite way,
so one corner's steps widen while the range must still reach the other
corner's trip at 1.45 V. With steps graded uniform at sf, the average step
that the range allows was computed from the stage alone, with an ideal sense
ratio and the trip where ``n0`` falls through half the rail, for the sizes
in the following table (standalone stage decks, not kept).

==========================  =========  ======  ===================
Input nfet                  Load pfet  Offset  Average sf step (mV)
==========================  =========  ======  ===================
W=24 L=2 nf=2               W=1 L=2    0.45    28.0
W=24 L=2 nf=2               W=4 L=8    0.45    19.1
W=24 L=2 nf=2               W=2 L=8    0.45    20.9
W=24 L=2 nf=2               W=4 L=4    0.45    21.9
W=24 L=1 nf=2               W=4 L=8    0.45    19.8
W=8 L=2                     W=4 L=8    0.45    22.9
W=48 L=1 nf=4               W=4 L=8    0.50    21.3
==========================  =========  ======  ===================

The narrow load of the first circuit moves most across the skew corners. A
load of W=4 L=8 narrows the spread, and a stronger input nfet lowers the
sense ratio, which narrows it again. Attempt 5 of the step rows below
(entry 9 held attempts 1 to 4) took W=24 L=1 with the load 0.45 of the rail
below its source, which gave 21.4 mV at sf, 20.3 mV at ff_hot and 17.2 mV
at tt, but the ss_cold dip then took 6.8 ms (entry 16). Attempt 6 keeps the
wide load at half the rail below its source with the input nfet W=48 L=1
nf=4. The taps were graded twice on the measured sf trips of the whole
circuit, so that the sf steps are equal, and the range reaches the fs trip
at code 28. The figures of this revision are in the README.

16. Slow dip at ss_cold with the wide load
==========================================

The wide load of entry 15 carries 4.9 pA at the trip at ss_cold against
32.5 pA for the narrow load of the first circuit (operating point of the
load alone at 0.55 of 1.45 V), so a dip to 1.25 V set the flag only after
6.8 ms (``signoff sim events`` at ss_cold). Fix: the load's gate sits half
the rail below its source, which raises its current at the trip 8.2 times,
the input nfet is doubled to keep the sense ratio low, and the first
shifting inverter's pull-up is ``pfet_01v8_lvt``, so that ``b1`` rises while
``n0`` is still well above ground. The dip then took 2.2 ms and, with the
low-threshold pull-up, 1.7 ms at code 12 (standalone transient at ss_cold).

17. Sense and bias after a rail step
====================================

Each divider node carried a MIM to ``vdd`` sized against an ideal 3.55 fF
well estimate, so at the capacitor corners the nodes landed off their
ratio by up to 10 mV after a step (case D1), and ``sense`` carried the
input gate on whichever tap the code selects. Fix, in three parts:

- Every node has a MIM to ``vdd`` and a MIM to ``vss`` of about 20 times its
  well, in the node's incremental ratio (the change of its voltage over the
  change of the rail, from 1.45 to 1.8 V), averaged over ss_cold and sf,
  where the string is slowest. The smaller MIM of a pair is square and the
  larger has the same perimeter to area ratio, so the kit's edge bias
  cancels. The first attempt sized the pairs from the design ratios, and
  the string then drifted 2 to 5 mV after the step at ss_cold.
- ``bias`` sits on ten 5 um unit MIMs to each rail, with an accumulation
  pfet to ``vdd`` (MB) that matches the dummy load on ``trip`` and one to
  ``vss`` (MB2) that matches the load's own gate, so the MOS part holds half
  the rail as the MIMs do. A trim MIM centres it between ss_cold and sf.
- The tree switches are L=0.15, because the channels of the switches that
  are on couple ``sense`` to the trim lines, and small MIMs on the tree's
  inner nodes balance the input nfet's drain overlap for the codes that
  select them. A first fit that put some of them toward ``vdd`` overshot six
  to ten times, because a capacitor toward ``vdd`` weighs (1 - k)/k times
  one toward ``vss`` on a node at ratio k.

The divider now has about 20 pF of MIM. Right after a step from 1.98 to
1.70 V, ``sense`` lands within 2.2 mV of its settled value and ``bias``
within 0.8 mV, and 3 ms later they are within 1 mV at ss_cold (standalone
step transients, not kept). The row itself is ``step_trip_agreement``.

18. Charge from n0 onto sense
=============================

In the trim at sf, code 1 read set at 1.45 V although its trip is 5 mV
below (``signoff sim trim`` at sf). While the part is tripped, ``n0`` sits
at ground and its 12 fF of drain overlap on the input nfet has pulled
``sense`` down, and the string restores ``sense`` while it waits. At the
clear ``n0`` rises and pushes ``sense`` 7 to 8 mV above its ratio (sequence
transient at sf, codes 31, 15, 7, 3, 1). Fix: MM, an nfet of 48 um of gate
edge with source and drain on ``trip``, which swings opposite to ``n0``, so
the two charges cancel. Code 1 then reads clear and code 2 set.

19. Power-up after a short outage
=================================

A 0 V outage followed by a 100 us ramp left the flag clear at ss_cold
(case R1). ``b4`` keeps 0.3 to 0.6 V through the outage, so the NOR's b4
pull-down conducts early in the ramp, and the latch pull-ups raise
``vlatch`` before the NOR can raise ``trip``. The attempts at ss_cold, code
12, are given in the following table (standalone outage transients, not
kept); each cell is the flag 2 ms after the ramp.

=======  ===========================================================  ========  ========  ========
Attempt  Change                                                       10 us     100 us    1 ms
=======  ===========================================================  ========  ========  ========
1        none                                                         0 V       0 V       0 V
2        MIM of 20 x 20 um from ``vdd`` to ``trip``                   0 V       1.62 V    1.62 V
3        MIM of 15 x 15 um, NOR pull-up W=1.5 L=0.5, b4 pull-down     0 V       0 V       1.62 V
         L=4
4        as 3 with the b4 pull-down two devices of L=8 in series      0 V       1.62 V    1.62 V
5        as 4 with a pull-down in series gated by ``vlatch``          0 V       0 V       1.62 V
6        as 4 with a low-threshold clamp from ``trip`` to ground      0 V       1.62 V    1.62 V
7        as 4 with a weak first inverter                              0 V       1.62 V    1.62 V
=======  ===========================================================  ========  ========  ========

Attempt 4 is built. The 10 us outage still fails at ss_cold, because the
MIM pulls ``trip`` about 0.4 V below ground when the rail falls in 1 us, and
over 10 us too little of that charge leaks away for the ramp to lift
``trip`` clear of the latch pull-ups. The other corners set the flag for
all three outages.

20. Simulator floor of the divider
==================================

At ss_cold the DC trips moved 3.4, 8.3 and 16 mV at codes 0, 13 and 31
between ``gmin`` 1e-15 and 1e-17, because ``gmin`` on 175 nodes takes a
percent of the string's picoamperes. Between 1e-17 and 1e-19 codes 13 and
31 agree within 1.1 mV (standalone DC sweeps at ss_cold). The sign-off
``gmin`` is now 1e-17. Code 0 at 1e-19 converged to a solution with
``bias`` 1% off its ratio, which is a solver fault and not a trip.

21. False DC solutions past the trip
====================================

In a DC sweep the chain flips within one step just past the trip, and at
ss_cold Newton could settle there on a solution with ``bias`` at 0.49 of
the rail instead of 0.547, so the trip read from ``b1`` jumped up to 30 mV
between neighbouring codes (standalone DC sweeps at ss_cold). The trip is
now where ``n0`` falls through half of ``vlatch``, which comes before the
flip, and Newton gets 500 iterations (``itl1`` and ``itl2``). Three
windows on the same code then agree within 0.13 mV.

22. Extracted wells of the tap string
=====================================

The drawn core's tap nodes carry 4.4 fF to ``vss`` and the taps ``t3`` to
``t5`` 8 to 10 fF, against the schematic's estimate of 4.66 fF, and the
MIM plate that the tap MIMs share adds 0.8 to 5.8 fF toward ``vlatch``.
The tap MIMs were sized again from the extraction, and the estimated
capacitors left the core's schematics, whose wells now come from the
layout.

23. Trip read 3 ms after a step at the slow corners
===================================================

The project row ``step_trip_agreement`` compares the trip read 3 ms after a
step from an armed 1.8 V with the slow falling trip. The attempts are given
in the following table.

=======  ===================================================  ==============  ==============  =====================================
Attempt  Change                                               ss_cold (mV)    sf (mV)         Run
=======  ===================================================  ==============  ==============  =====================================
1        none (first circuit)                                 30.6            45.2            ``signoff sim step_trip``
2        like-capacitor divider and MM (entries 17 and 18),   42.5            17.9            ``signoff run``, trapezoidal
         extracted core                                                                       integration
3        as 2, gear integration (entry 24)                    40.4            14.1            ``signoff run``, this revision
4        cascode on the input nfet with the decision of       4.52            4.50            standalone ``step_trip`` on the
         entry 30; tt 8.15 and fs 5.03 mV                                                     schematic core
=======  ===================================================  ==============  ==============  =====================================

After attempt 3 the error no longer comes from the ratios. At sf, code 2,
a step to 1.45 V, 14 mV below the DC trip, lands ``sense`` 4.4 mV low,
and ``n0`` then falls from 1.47 to 0.65 V over 20 ms before the chain flips
at 24.8 ms (standalone transient on the extracted core). While ``n0``
falls, the input nfet's 12 fF of drain overlap pulls ``sense`` down and
slows the stage, and MM cancels this only once ``trip`` has switched. At
ss_cold the stage carries picoamperes, so a step needs about 40 mV of
overdrive to set within 3 ms, while the ramp at 1 mV/ms gives the stage
tens of milliseconds. A cascode between the input nfet and ``n0`` would
hold the nfet's drain still and is the next attempt. The row stays
pending.

Attempt 4 closes the slow corners but opens tt and fs. With the cascode
``n0`` no longer pulls ``sense`` through the input nfet's overlap, and the
divider's tree MIMs, set for that pull, now leave ``sense`` about 1.4 mV
above its ratio right after a step from 1.8 to 1.465 V at tt, where it
then creeps by another 0.5 mV over 3 ms (standalone transient on the
schematic core), so a step reads the trip 8 mV high. The divider is
changed in the next revision, and the row stays pending with its four
attempts.

24. Trapezoidal ringing in the latch
====================================

In the mismatch run at tt, three of 20 samples read code 0 set at 1.45 V
right after power-up, so the trim stopped with "every code sets the flag"
(``signoff run``, untrimmed_code_mismatch). Rerun alone, the sample showed
``b4`` and the flag swinging by up to 0.4 V from one 50 us step to the
next while the part was armed, and at the end of the clear ``b4`` read
-0.3 V, so the NOR set ``trip``. With gear integration ``b4`` sat at
1.362 V and the flag stayed clear (transient of the sample's deck with
``method=gear``). The trapezoidal rule rings on the stiff leakage nodes at
the long steps that these benches take. Fix: every run uses
``method=gear``.

25. DC trip and slow trip at the slow corners
=============================================

The ``divider`` bench takes each code's trip from a DC sweep with clear
held, where ``n0`` crosses half of ``vlatch``. The slow falling trip, which
the trip rows use, lies below it by 3 to 6 mV at tt, 30 to 46 mV at ss_cold
and 20 to 52 mV at sf over codes 0 to 31 (standalone ``model`` bench runs:
the circuit's slow trip against the balance that the fit takes from the
blocks, which agreed with DC sweeps of the whole circuit within 1.7 mV where
both were run; at ss_cold, code 15, the sweep gives 1.4573 V and the slow
trip 1.4271 V). The first inverter flips where ``n0`` crosses half of
``vlatch`` (DC sweep of the core at tt, 1.5 V), so the DC criterion is the
circuit's own, and the difference is dynamic: as ``n0`` falls it pulls
``sense`` down through the input nfet's 13.4 fF of drain overlap, against
about 1 pF that ``sense`` shows at the stage's own frequency, and the string
restores ``sense`` only over tens to hundreds of milliseconds at those
corners. The model, which holds that kick, reproduces the slow trips
within 10.5 mV (entry 26). Averaged over the compared codes, the slow
trips' steps are up to 2 mV smaller than the DC steps, so ``trim_step`` and
``trim_monotonic``, which take the DC steps, are not eased by the DC
method. No change was made to the circuit.

26. Model trip on a slow ramp
=============================

The ``model`` bench fits the Verilog-A model to the divider and the core
alone at each corner and compares the model's slow falling trip with the
whole circuit's at seven codes. The attempts are given in the following
table, each as the largest difference over the seven codes (standalone
``model`` bench runs with the Makefile's corner headers).

=======  =====================================================  ==========  =============  ==========
Attempt  Model                                                  tt (mV)     ss_cold (mV)   sf (mV)
=======  =====================================================  ==========  =============  ==========
1        the stage's balance, one speed, the chain's delay      8.1 (codes  40.1 (102.5    50.4
                                                                0, 15, 31)  at code 0)
2        as 1, speed at two rails and a kick from ``n0`` onto   19.2        106.1          not run
         ``sense``, one RC from the tap's -45 degree phase
         and its capacitance at 100 kHz
3        as 2, the stage's finite gain and MM's cancellation    6.4         106.1          not run
4        as 3, the tap's capacitance read at the stage's own    4.7         7.1            10.4
         frequency and the kick referred to the armed part
=======  =====================================================  ==========  =============  ==========

Attempt 1 has no lag at the slow corners, where the circuit's slow trip lies
30 to 50 mV below its balance (entry 25). In attempt 2 the kick takes the
100 kHz capacitance of ``sense`` (0.39 pF at ss_cold, code 15), but the
string is a distributed line, and a kick spreading over milliseconds meets
1 pF or more (8 pF at 1 Hz), so the model lagged too much at tt. At
ss_cold the kick also left ``sense`` 20 mV high after every clear, because
it took ``n0`` at 0 V as the rest state, while the divider's compensating
MIMs hold ``sense`` on its ratio with ``n0`` at the rail, and the model did
not arm. Attempt 4 reads the capacitance at one over 2 pi times the
stage's set time and refers the kick to ``n0`` below the rail plus ``trip``,
and meets the specification's 15 mV at every corner (ff_hot 7.4 mV, fs
2.1 mV).

Two numerical faults were found on the way. A drain factor written as
``1 - exp(-Vds / Ut)`` overflowed where ``n0`` overshot below ground on a long
step, and later where ``vlatch`` fell below ``n0`` after a trip; both stopped
ngspice with "timestep too small". The drain factor is now bounded for a
reversed channel.

27. Trim range over the mismatch population
===========================================

The trim population on the model (``make population``) found that at fs
106 parts of 1,000 cannot be trimmed: no code sets the flag at 1.45 V,
for parts whose offset at ``sense`` is above about +8.7 mV, 1.2 times the
spread fitted to the tt mismatch run. The nominal fs part trims to code 28,
three codes below the top, and a step at fs is about 14 mV of rail, so the
range holds roughly 40 mV of rail above the nominal fs trip, where the
spread of the untrimmed trip is about 25 mV. At sf 2 parts, below
-19 mV, read set at every code. The specification's mismatch row is run at
tt alone, where codes 8 to 15 leave a wide margin, so no sign-off row
fails; the population is the first run of mismatch at the skewed corners.
A wider range at the top, which the graded divider sets (entry 15), would
close it; the circuit was not changed here, and the item stays open in the
pending list.

At ss_cold and sf about a fifth of the parts showed a tie, two reads of the
same code that differ. Its cause was not looked into. The search keeps the
higher code, and every tied part trimmed inside the specification.

28. Pause check of the tester
=============================

In the first population run two parts failed with "the transient paused
at 2.012001e-02 s, not between 0.020110006 s and 0.020120006 s", and the
search reported only "child process exited abnormally", from the close of
the stopped tester. The close of a failed tester is now caught, so the
message that stopped it is reported. The tester read the simulated time
from ngspice's ``print``, which gives seven digits, so it now sets
``numdgt`` to 15. With that, the second run showed three parts (one each at
tt, ss_cold and sf) paused exactly on the hold point, which the check
refused although the points added next begin there. The hold point is now
allowed, to within a picosecond, and the third run had no failed part.

29. Bench definitions in the characterisation and the fit
=========================================================

The first energy figures subtracted the leakage before each event, and the
trip energy came out at -764 pJ at ff_hot and -639 pJ at fs (``make
characterize``, first run), because the set and the clear latch states leak
differently, by up to 150 nW at ff_hot over a 5 ms window. Fix: each event
is charged the leakage of the state that it leaves, read over the window's
last millisecond.

The model fit's first set-time runs at the trip of code 0 reported the core
set before the step at ss_cold (standalone ``model`` bench), at 1.27 V and
0 C after a 5 ms clear and 1 ms of settling; why the core did not stay armed
there was not looked into. Fix: the set-time runs clear for 20 ms and
settle 5 ms, and read the speed at the trips of codes 4 and 27 rather than
the end codes.

30. Parking of the first stage near the trip
============================================

A rail held a few millivolts above the trip parked ``n0`` part-way down,
where the first inverter conducted through from ``vshift``: 633 nA at
1.455 V and 1.26 uA at 1.4528 V at tt, code 11 (standalone DC sweep of the
macro with clear held, schematic core of the last revision). The stage
itself spans 80 % to 20 % of ``vlatch`` within 5.9 mV of ``sense``
(stage-alone sweep at tt, 1.455 V), about 19 mV of rail. A positive
feedback can fold that span only with a hysteresis at least as wide, and
the trip budget allows 10 mV, so the stage's gain had to rise first. A
cascode (MC, W=4 L=1, gate on the latch tap ``s8``) holds the input nfet's
drain near 0.25 V and brings the span down to 0.37 to 0.6 mV of ``sense``
at the five corners (stage-alone sweeps with the cascode gate at 0.4 of
the rail).

The attempts at the decision are given in the following table, each the
lowest share of ``vlatch`` at which ``n0`` still rests and the supply
current there, at tt, code 11 or 12, on 0.1 mV DC steps (standalone DC
sweeps with clear low, prototype netlists not kept).

=======  ===========================================================  ============  ================
Attempt  Change                                                       Lowest n0     Current there
=======  ===========================================================  ============  ================
1        cascode, feedback nfet MNF on ``b1``, first inverter as      0.65          197 nA
         before
2        as 1, first inverter's nfet W=0.42 L=20                      0.73          45 nA
3        as 2 with a second L=20 device in series (gate on            0.79          13.1 nA
         ``vshift``) and MNF W=2 L=0.5
4        as 3, pull-down of the first inverter an off-state lvt       0.935         2.74 nA, none
         pfet one hundred times MP1, precharge of ``n0`` during a                   above the base
         clear
=======  ===========================================================  ============  ================

Attempts 1 to 3 fail the same way: ``b1`` moves only where the pull-up's
current approaches the pull-down's, and an lvt pfet carries about 200
times more at ff_hot than at sf for the same gate drive, so no one limiter
put the switching point above 80 % of ``vlatch`` at every corner. In
attempt 4 the pull-down MPB is the same kind of device as MP1, one hundred
times wider, with gate, source and well on ``b1``, so ``b1`` rises where
``n0`` is n Ut ln 100, about 0.12 V, below ``vshift`` at every corner, and
MNF then takes ``n0`` down. The first inverter therefore never carries
more than MPB's leakage while ``n0`` moves. The plan asked for a limiter
in strong inversion because a subthreshold one would slow the chain at
ss_cold; MPB sits only in the pull-down, which re-arms, while the trip
direction rises through MP1 in strong inversion, and the 1.25 V dip now
sets the flag in 0.46 ms at ss_cold against 1.90 ms before
(``signoff sim`` equivalent standalone ``events`` run on the schematic
core). A strong feedback would hold ``n0`` low through a clear, so a clear
precharges ``n0`` to ``vlatch`` (MPP), opens the feedback (MNE) and clears
``b1`` (MNR), and the stage decides again, falling, when it ends.

31. DC sweeps of the armed macro
================================

With clear low the macro is bistable, and ngspice's DC sweeps and fresh
operating points land on the latched solution well above the fold: at tt,
code 0, a 2 mV sweep from 1.7 V changed state eleven times between 1.442
and 1.30 V, against a slow falling trip of 1.280 V, and the same happened
with steps of 0.5 and 1 mV, with ``itl2`` 20,000, ``abstol`` 1e-14,
``reltol`` 1e-4, without the feedback device, and with the old circuit
(standalone sweeps). Where a sweep point fails to converge, ngspice solves
it afresh, and the fresh solution lands latched. The ``divider`` and
``near_trip`` benches therefore find the fold with restarts: a coarse
sweep to its first latched point, then a fine sweep from the armed point
above it, which resumes the coarse sweep where it stays armed past that
point and opens higher where it opens latched. At fs a fresh solution
within 3 mV above the fold still opened latched at every try, and the fold
is taken to the 0.2 mV coarse step there (``near_trip`` at fs).

Even so, at fs codes 30 and 31 both the coarse and the fine sweep lost the
armed solution at 1.513 and 1.566 V, 45 and 87 mV above their slow falling
trips of 1.468 and 1.479 V, which gave ``trim_step`` 52.6 mV (``divider``
bench with DC folds on the schematic core), while the part held at 1.49 V
and at 1.52 V for 2 s stayed armed, with ``n0`` at 0.97 of the rail
(standalone transients). The ``divider`` bench therefore takes each code's
slow falling trip, the trip as the plan defines it, read on a ramp of
1 mV/ms from an armed part: fs steps 10.3 to 14.3 mV. The ``near_trip``
bench keeps its DC sweep at the trimmed code, where it holds at every
corner, and stops with an error if it loses the armed solution more than
20 mV above the slow trip.

32. Trim reads with the tester's 1 ns edges
===========================================

At fs the trim found code 15, whose slow falling trip is 1.309 V, because
code 15 read set right after code 31; read again later it read clear
(standalone ``trim`` run on the schematic core). A single transient with
the same probes read it clear every time. In the tester, which pauses the
transient and alters its sources at each read, the 1 ns fall of ``clear``
landed the first stage on its latched state within that one step, with
``n0`` at the rail and nothing to pull it down. Breakpoints 10 us and 1 us
before the edge did not help, a 10 us largest step did, and so did edges
of 100 ns or 1 us with the usual 50 us step. Fix: the tester's code and
clear edges take 100 ns, and every deck that the bench library writes has
breakpoints 10 us and 1 us before each edge that ends a held level.

33. Trim reads and the divider's settling after power-up
========================================================

After a power-up the divider's ratio moves from its capacitors' to its
string's over hundreds of milliseconds at the corners whose pfets are slow:
``sense`` at code 14 and 1.45 V rises by 3.3 mV from 5 ms to 500 ms at ss
and 27 C, and by 4.5 mV over 2 s at sf, while it settles within 5 ms at fs
and 50 ms at tt (standalone transients on the schematic core). A search that
starts right after power-up therefore reads a code near the trip clear
early and set later: at ss, 27 C, code 14 read clear during the search and
set on every one of the six reads after it, three disagreements (``trim``
bench). Fix: the search opens with a 300 ms clear at the held rail, and
the reads agree at every corner. A trip at code 31 before every probe, so
that each probe starts from the same latched state, was tried as well
and made it worse, because each change from code 31 leaves ``sense`` a
little high for milliseconds: with the 300 ms clear and the mended tester
it found code 1 at sf, whose slow trip is 1.437 V, and at ss, 27 C, code 15
with three disagreements (``trim`` bench on a copy with that probe). With
the precharge of entry 30 a probe already starts the same whether the one
before it latched the part or not, so the probe keeps the specification's
form: code, clear, wait and read. The divider itself is not changed in this
revision; a slow falling trip measured soon after power-up still lies up
to 20 mV below that of a settled part at ss_cold, which the next revision
of the divider must take up.

34. Charge on sense at a clear with the cascode
===============================================

The plan kept MM on ``trip`` and added an equal device on ``b1``, because a
clear with the rail below the trip left ``n0`` low and ``trip`` rose alone
when the clear ended. With the precharge of entry 30, ``n0`` is high
through every clear and falls, if it falls, together with the trip that
follows, so that state no longer occurs and a device on ``b1`` would only
add a kick of its own when ``b1`` switches. With the cascode, ``n0``'s swing
no longer reaches ``sense``; the input nfet's drain ``nc`` moves about
0.26 V when a clear ends a trip, so MM shrinks to W=4 to match that charge
against ``trip``'s full swing. The reads agree at every corner (entry 33),
and a clear at 1.62 V after 1 s latched leaves the flag under 3 uV
(``steps`` bench at ss_cold, sf and fs).

35. Power-on set
================

The 10 us outage of entry 19 needed a state that a loss of the rail resets
by its level, not by stored charge leaking away. ``brw_poweron`` keeps one
bit on ``armed``; a stack that conducts only above about two thresholds of
rail holds its complement ``disarm`` low, and ``disarm`` is pulled up from
``held``, a node charged from the rail through a diode onto 200 fF, once
the rail falls below the reset level. On the next rise MF pulls ``trip``
high until ``trip`` stands two thresholds above ``vlatch``, which the
block reads through a diode, and then re-arms. The attempts on the way
are given in the following table (standalone runs on the schematic core
with fixed codes, block variants not kept).

=======  ==========================================================  ====================================================
Attempt  Block                                                       Result
=======  ==========================================================  ====================================================
8        inverter on ``held`` with ``armed`` as its input            ``held`` drained as the rail fell; a dip to 0.4 V
                                                                     did not disarm at tt
9        stack gated by the rail, no diode under it                  reset level 0.55 to 0.6 V at tt, too close to the
                                                                     latch's hold level at sf
10       regular-threshold diode under the stack                     reset level 1.15 to 1.35 V at tt, and the block
                                                                     fired and re-armed during the fall
11       re-arm through a diode into ``vlatch``, MQ at L=4           stayed disarmed after power-up at ff_hot, ``trip``
                                                                     held high
12       as 11 without the diode                                     reset level 0.55 to 0.75 V, no re-arm at 1.62 V at
                                                                     tt, ss_cold and fs
13       as 11 with MF lvt L=0.5                                     every bench met; MF leaked 0.36 nA at tt, 40 nA at
                                                                     ff_hot
14       MF at L=2                                                   4 pA at tt; came up armed on a 10 ms ramp from 0 V
15       50 fF on ``armed``, re-arm pair W=0.42, MQ at L=8           no re-arm at fs and 1.62 V
16       lvt diode in the re-arm path                                re-armed at 1.2 V at fs, 0.1 V above its reset level
17       W=1 re-arm pair, MQ at L=16, regular re-arm diode (built)   every outage sets the flag at every corner
=======  ==========================================================  ====================================================

The reset level of the built block, the highest dip (1 us edges, 10 us at
the level) after which ``armed`` falls, is 0.71 to 1.13 V over the five
corners and a part resting at 1.62 or 1.98 V, against a hold level of the
latch alone of 0.31 to 0.51 V (standalone bisections to 7 mV), so the
narrowest margin is 0.20 V above the hold level at sf and 0.49 V below
1.62 V at fs. A fall from 1.98 to 1.62 V leaves ``armed`` at the rail, and
the block adds 4 pA at tt. On a 10 ms ramp from 0 V at ss_cold and sf the
block is held low only up to about 0.6 V of rail and does not fully
disarm; MF still raises ``trip`` there and the flag comes up set.


36. Divider trips read from a part powered up near them
=======================================================

The ``divider`` bench read each code's trip from a part powered up in
100 us to 50 mV above the trip of the code before and cleared there. At
fs, codes 1 to 3 read set at the first point of their ramps, which gave
trips 50 mV apart, and with the window moving down for the codes after,
``trim_monotonic`` -146 mV and ``trim_step`` 50.0 mV (``make curves``,
``divider`` at fs). Cause: a part powered up only to 1.23 V at fs comes out
of the power-up with ``armed`` of ``brw_poweron`` low and MF still partly
on; during the clear ``trip`` rises from 0.10 to 0.24 V against the
clear's pull-down, and when the clear ends the latch sets at once (a
standalone transient of code 1 at fs). Powered up to 1.33 V it still set;
powered up to 1.38 V, at code 4, it armed. A part in use powers up to 1.62 V or more and is cleared
there, and one cleared below about 1.35 V after its power-up keeps its
flag, which is what a brown-out flag is for. Fix: the bench powers each
code up and clears it at 1.8 V, then takes the rail to 50 mV above the
trip in 1 us per mV and ramps from there (fs steps 10.22 to 14.06 mV,
standalone ``divider`` on the extracted core). The slow trip now also
stops with an error where the flag sets at the first point of the ramp,
so that a window that opens set moves up and is not read as a trip.


37. Model with the decision and the power-on set
================================================

The model of entry 26 took the stage's balance where ``n0`` crosses half of
``vlatch``. With the first stage's feedback, the current-limited first
inverter and the power-on set in the core, its fit stopped at every corner
with "the stage fit needs at least six points" (``model_agreement`` of the
last CI run gave no value): the folds were sought at 15 rails from 0.8 to
2.2 V, and below the trips the armed core holds ``n0`` at no level of
``sense`` (1.1 V at sf). The attempts are given in the following table,
each as the largest difference over the seven codes (standalone ``model``
bench runs with the Makefile's corner headers).

=======  =====================================================  ========  ========  ========  ========  ========
Attempt  Model and fit                                          tt (mV)   ss_cold   ff_hot    sf (mV)   fs (mV)
                                                                          (mV)      (mV)
=======  =====================================================  ========  ========  ========  ========  ========
1        the fold read from ``n0`` held below ``vlatch``, the   0.92      12.19     2.33      26.9      no value
         feedback, the bounded first inverter and the
         power-on set as equations; folds at 1.3 to 1.8 V
2        as 1, the fold rails moved to span the codes' trips    not       not       not       not       no value
         (to 2.1 V at sf); set times from a part powered up     recorded  recorded  recorded  recorded
         and cleared 0.3 V above the trip, then falling to it
3        as 2, the first inverter's leakage capped at 2e3 V/s   3.29      13.52     1.81      5.17      1.14
         on ``cap_b1`` (from 1e4)
=======  =====================================================  ========  ========  ========  ========  ========

In attempt 1 the stage, fitted over 1.3 to 1.8 V, missed the folds of the
sf trips, which lie up to 1.99 V, and the set-time runs, which powered the
core up straight to the trip of code 16, failed at fs: a part powered up
only to 1.32 V there keeps the power-on set partly on, and stayed set
through its clear (entry 36). In attempt 2 the set times ran at fs, but the
slow trip of code 20 stopped on "timestep too small" at ``n0`` as ``b1``
snapped, with the first inverter's leakage at the ceiling of 1e4 V/s that
ff_hot had needed; 4e3 V/s and below ran through in the same deck, and
2e3 V/s moved that trip by 0.4 mV. Attempt 3 meets the specification's
15 mV at every corner. The closest corner is ss_cold, where the model's
trip lies 13.5 mV below the circuit's at code 0 and 11 mV above it at
code 31.
