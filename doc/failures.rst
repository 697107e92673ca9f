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
figures belong to the stage and its divider alone. Form A has the load's
source on the rail and its gate on 0.6 of the rail. Form B has the load's
gate on its source and a divider whose lower section is ``pfet_01v8_lvt``
and upper section ``pfet_01v8``, sized for 1.45 V at tt and 27 C.

The trip in volts is given in the following table (``make form``).

======  ======  ======  ======  ======  ======  ======
Corner  A, 0 C  A, 27   A, 70   B, 0 C  B, 27   B, 70
======  ======  ======  ======  ======  ======  ======
tt      1.469   1.440   1.397   2.643   1.450   0.820
sf      1.744   1.724   1.693   0.239   0.258   0.307
fs      1.210   1.177   1.126   34.3    11.1    3.02
======  ======  ======  ======  ======  ======  ======

Form A is kept. Its drift at tt is +29 and -43 mV from 27 C, inside the
specification's 120 mV and its 50 mV stretch, and its sf and fs spread
(+0.28 and -0.26 V at 27 C) fits a 5-bit trim range. Form B fails on both
counts. The two divider sections leak with activation energies so far apart
that the sense ratio moves 3 V over temperature at tt, and the process
corners move the two sections in opposite directions, so no trim range
holds its sf and fs trips. The plain stage's switching point alone rises
from 0.20 to 0.36 V between 27 and 70 C at tt, as the plan predicted.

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
bench now takes the rail at which ``b4`` falls below half of its tap. Its
trips agree with the bisection within 4 mV (1.4645 against 1.4640 V at
code 10, 1.5294 against 1.5310 V at code 13).

6. Corner spread and the trim range
===================================

At 27 C the sf corner raises a code's trip by about 0.19 V and fs lowers it
by 0.2 to 0.43 V, more at high codes (``divider`` bench, standalone, all
codes). The divider is graded so that code 0 trips at 1.233 V and code 31
at 1.903 V at tt, which leaves code 29 as the fs code and code 3 as the sf
code at 1.45 V.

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
because the smallest MIM capacitor (1 um square) is 2.6 fF, so 105 of the
162 nodes are compensated. The same is done on the latch's tap string
toward ``vlatch`` (13 of 19 nodes), whose MOS decoupling caps are removed
because they held the taps low while the latch released. With the fix the
step to 1.62 V leaves the flag at 6 nV at tt and the dip sets it in 0.54 ms
(standalone ``events`` at tt).
