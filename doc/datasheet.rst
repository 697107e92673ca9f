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
rail. Its selected tap (``sense``) drives an ``nfet_01v8`` common source
against an off-state ``pfet_01v8`` load whose gate sits on ``bias``, a node
of the same string at half the rail. The balance of the two subthreshold
currents is the threshold. Four inverters lift the decision to the rail,
and the restorer makes the flag and takes the clear. The latch inverter's
output supplies the input stage and the inverters, so a trip removes every
stage's supply and the macro draws only leakage until a clear arrives.
Every divider node carries a pair of MIM capacitors in its ratio, so that a
rail step lands ``sense`` and ``bias`` on their ratio at once.

The comparator-latch core is drawn in Magic; the divider is a schematic.
Every figure below says whether it comes from transistors (the divider's
schematic with the core as extracted from its layout) or from the model,
and names the run that made it. "Sign-off run" means the ``signoff run`` in
the clean-clone CI run of commit 38bc7ea, whose circuits are those of this
revision. The make targets and the standalone ``model`` bench runs named
"of this revision" ran on this revision's circuits and benches, before the
trim tester's last change (design notes, entry 28), which touches neither
a circuit nor a figure.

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
                                                        the last clear, and after power-up
======================  =========  ===================  ====================================================

``clear`` is active high, so the always-on logic, which is low while it
powers up, lets the flag come up set. A power-up ramp from 0 V to 1.8 V in
100 us leaves the flag set at every corner (sign-off run, 1.80 V).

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
1 mV/ms from an armed part. Its figures are given in the following table
(transistors, sign-off run). The step is taken from the DC trips of
adjacent codes with clear held (``divider`` bench).

========  ====  ==============  ================  ================  ===============  ===============
Corner    Code  Trip at 27 C    Trip at 0 C       Trip at 70 C      Largest step     Smallest step
========  ====  ==============  ================  ================  ===============  ===============
tt        11    1.4506 V        1.4271 V          1.4919 V          16.97 mV         14.65 mV
ss_cold   14    1.4560 V        1.4255 V          1.4881 V          16.57 mV         11.06 mV
ff_hot    10    1.4648 V        1.4408 V          1.5097 V          20.25 mV         17.56 mV
sf        2     1.4507 V        1.4178 V          1.4632 V          20.67 mV         16.19 mV
fs        28    1.4579 V        1.4257 V          1.5201 V          14.23 mV         10.72 mV
========  ====  ==============  ================  ================  ===============  ===============

The specification's limits are 1.42 to 1.48 V at 27 C, 1.33 to 1.57 V from
0 to 70 C, and a step of at most 25 mV; all are met. The stretch limit of
1.40 to 1.50 V over temperature is missed at fs and ff_hot at 70 C. The
20 mismatch samples at tt trimmed to codes 8 to 15 (sign-off run).

The DC trip of every code is shown in ``trip_code.png`` and the trip over
temperature with the 27 C code in ``trip_temperature.png`` (transistors,
``make curves`` of this revision). At ss_cold and sf the DC trip lies 20
to 52 mV above the slow falling trip, because ``n0`` pulls ``sense`` down
through the input nfet's drain overlap as it falls and the string restores
``sense`` only slowly at those corners (design notes, entry 25).

.. image:: trip_code.png

.. image:: trip_temperature.png

3.3 Supply current
------------------

The current drawn from ``vdd`` at the corner's own rail, 5 ms after a
clear or after a dip that set the flag, averaged over 2 ms, is given in the
following table (transistors, ``make characterize`` of this revision).

========  ==========  ==========
Corner    Flag clear  Flag set
========  ==========  ==========
tt        3.59 nA     2.54 nA
ss_cold   0.10 nA     0.006 nA
ff_hot    354 nA      529 nA
sf        0.36 nA     0.39 nA
fs        152 nA      28.9 nA
========  ==========  ==========

The specification's 100 nA at tt is met (3.87 nA at code 13 in the
sign-off run); the stretch figure of 300 nA at ff_hot is missed (360 nA,
sign-off run).

3.4 Rail events
---------------

A step of the rail from 1.8 V to 1.25 V in 1 us, right after a 5 ms clear,
sets the flag within 0.25 ms at tt, 1.90 ms at ss_cold, 0.021 ms at ff_hot,
0.45 ms at sf and 0.12 ms at fs (transistors, sign-off run), against the
specification's 3 ms. Five ms at 1.62 V sets nothing (at most 16 uV on the
flag), and a set flag holds at 1.80 V for 5 ms after the rail returns
(sign-off run).

The time from a step of the rail from 1.8 V to a level below the trimmed
trip to the flag set is given in the following table and in
``dip_depth.png`` (transistors, ``make characterize`` of this revision). A
dash means that the flag had not set 20 ms after the step.

========  ========  ========  ========  ========  ========  ========
Corner    5 mV      10 mV     20 mV     50 mV     100 mV    200 mV
========  ========  ========  ========  ========  ========  ========
tt        10.03 ms  5.22 ms   1.57 ms   0.48 ms   0.29 ms   0.25 ms
ss_cold   --        --        12.83 ms  3.79 ms   2.15 ms   1.94 ms
ff_hot    0.12 ms   0.065 ms  0.060 ms  0.027 ms  0.017 ms  0.021 ms
sf        11.13 ms  6.61 ms   3.12 ms   1.04 ms   0.58 ms   0.45 ms
fs        0.65 ms   0.45 ms   0.29 ms   0.16 ms   0.11 ms   0.12 ms
========  ========  ========  ========  ========  ========  ========

.. image:: dip_depth.png

The shortest dip from 1.8 V to 1.25 V, with 1 us edges, that sets the flag
is 204 us at tt, 1416 us at ss_cold, 17 us at ff_hot, 336 us at sf and
96 us at fs (transistors, ``make characterize``, bisected to 10 %).

A total loss of the rail for 100 us or 1 ms, then a 100 us ramp, leaves the
flag set at every corner. After a 10 us outage the flag comes back clear at
ss_cold and sf (sign-off run); this is not met (section 7).

3.5 Clear and energy
--------------------

The shortest clear that leaves the flag clear at the corner's own rail,
from a set flag, is 4.9 us at tt, 76 us at ss_cold, 1 us or less at
ff_hot, 6.4 us at sf and 3.5 us at fs (transistors, ``make characterize``,
bisected to 10 %). The datasheet's clear width of 5 ms holds a margin of
more than 60 times at every corner.

The energy of one trip and of one clear is given in the following table
(transistors, ``make characterize`` of this revision). Both are taken on
the trim probe's conditions: the rail held at 1.45 V, a trip made by
stepping the code from 0 to 31, and a 5 ms clear with code 0. Each is the
energy drawn from ``vdd`` over a window of 5 ms (10 ms for the clear) less
the leakage of the state that the event leaves over that window.

========  ========  ========
Corner    Trip      Clear
========  ========  ========
tt        18.5 pJ   92.9 pJ
ss_cold   197 pJ    109 pJ
ff_hot    5.3 pJ    42.4 pJ
sf        10.0 pJ   188 pJ
fs        155 pJ    68.5 pJ
========  ========  ========

The trip at ss_cold and fs draws about ten times the energy that it draws
at tt; where that charge goes was not looked into.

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

A probe sets a code, clears for 5 ms and reads the flag after a wait of
5 ms. The procedure checks that code 0 reads clear and code 31 set, then
searches for the lowest code that sets in five probes, and probes that code
and the one below it again. A tie, where a code's two reads differ, keeps
the higher code, because it has read set at least once. A part takes 9
probes, 90 ms of clears and waits after its power-up ramp. Any reply
outside the protocol stops the trim with an error and no code.

The trimmed trip of the nominal part is 1.451 to 1.465 V at the five
corners (transistors, sign-off run). A probe reads the flag at a held rail,
and the slow falling trip can lie below that reading, so a trimmed part
may trip a little below 1.45 V: on the model the trimmed trips reach down
to 1.432 V at sf (section 4.1).

4.1 Population
--------------

The trim was run on the model over 1,000 parts at each corner
(``make population`` of this revision, recorded in ``population.rst``).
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
trimmed, because the nominal fs part already trims to code 28, and at sf
2 parts read set at code 0 (design notes, entry 27). The cause of the many
ties at ss_cold and sf was not looked into; the search keeps the higher
code, and every tied part trimmed inside the limits.

5. Model
========

5.1 Equations
-------------

``model/bootrailwatch.va`` has the macro's pins and holds every state as
continuous-time equations, with no events. With ``V`` the rail and ``c``
the code read from the trim pins, ``sense = k(c) V - offset + kick`` and
``bias = kb V``. The nfet and the load each carry an EKV current,
``I = s Is ln^2(1 + exp((Vgs - Vt) / (2 n Ut)))``, where ``s`` grows with
the rail as ``exp((V - Vr) / Vs)`` and the load's ``Is`` is
``exp(log_ratio)`` times the nfet's. The nfet's current is multiplied by
``exp((n0 - vlatch/2) / Vd)`` and the load's divided by it, which gives the
stage its finite gain, and each by its drain factor ``1 - exp(-Vds / Ut)``.
``n0`` integrates their difference on ``cap_n0``. The kick follows
``tau(c) d(kick)/dt + kick = coupling(c) tau(c) d(n0 - V + trip)/dt``: the
input nfet's drain overlap pulls ``sense`` with ``n0``, the string restores
it, and MM on ``trip`` cancels the kick at a clear and on a power-up ramp.
``b4`` follows ``0.95 vlatch`` where ``n0`` is above half of that and 0
below it, with the chain's time constant, ``trip`` follows the NOR of
``b4`` and ``clear``, ``vlatch`` the inverse of ``trip``, and ``flag`` the
level of ``trip``, each through a smooth step.

5.2 Fit
-------

The ``model`` bench fits every parameter at the corner it runs at, from
the divider and the core simulated alone:

- the divider swept from 2.2 to 0.8 V at each code gives ``k(c)``, read at
  that code's own trip, and ``kb``;
- the core with clear held, swept in ``sense`` at 15 rails with ``bias`` on
  its ratio, gives the balance (``n0`` at half of ``vlatch``), fitted by the
  EKV pair, and the finite gain from where ``n0`` has fallen to 0.8 of
  ``vlatch``;
- an AC run of the core at the balance gives the gate's capacitance and its
  drain overlap;
- set times of the core after steps of ``sense`` 20 and 60 mV past the
  balance, at the trips of codes 4 and 27, give the stage's current, its
  growth with the rail and the chain's delay;
- an AC run of the divider at each code's trip, with the gate's
  capacitance on ``sense``, gives the kick's share and its time constant
  at the stage's own frequency.

The fitted balance's largest residual is 0.10 to 1.03 mV of ``sense``
over the rails that the codes' trips span (standalone ``model`` bench
runs of this revision).

5.3 Agreement
-------------

The model's slow falling trip is compared with the circuit's at codes 0,
5, 10, 15, 20, 25 and 31, both on the same ramp of 1 mV/ms from the same
armed part. The largest difference at each corner is given in the
following table (standalone ``model`` bench runs of this revision, with
the Makefile's corner headers), against the specification's 15 mV.

========  ===================  ============
Corner    Largest difference   At code
========  ===================  ============
tt        4.7 mV               0
ss_cold   7.1 mV               0
ff_hot    7.4 mV               31
sf        10.4 mV              10
fs        2.1 mV               31
========  ===================  ============

The model is fitted at each corner's own temperature, so it holds no law
over temperature; the population fits it again at 27 C.

6. Layout
=========

The comparator-latch core is 55.6 x 46.6 um (2593 um2), drawn in Magic by
one script that places the kit's device cells, clean in Magic and KLayout
DRC and matched in netgen LVS (``signoff run signoff/brw_core.toml`` in the
same CI run). The divider is not drawn.

.. image:: brw_core.png

7. Not met
==========

The following items are not met (sign-off run unless named).

- A 10 us outage of the rail leaves the flag clear at ss_cold and sf
  (``outage_sets_flag``). The rail MIM on ``trip`` pulls ``trip`` below
  ground when the rail falls in 1 us, and too little of that charge leaks
  away within 10 us for the ramp to lift it (design notes, entry 19).
- The trip read 3 ms after a step from 1.8 V differs from the slow falling
  trip by 40.4 mV at ss_cold and 14.1 mV at sf, against 5 mV
  (``step_trip_agreement``, design notes, entry 23).
- The trim range does not hold the mismatch spread at the skewed corners:
  on the model, 106 of 1,000 parts at fs cannot be trimmed and 2 at sf
  (``make population``, section 4.1, design notes, entry 27).
- Stretch: the quiescent current at ff_hot is 360 nA against 300 nA, and
  the trip at fs and 70 C is 1.520 V against 1.50 V.
