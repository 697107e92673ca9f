.. ----------------------------------------------------------------------------
.. layout.rst  floor plan, pins and checks of the drawn core
.. ----------------------------------------------------------------------------

=============
Core layout
=============

The comparator-latch core ``brw_core`` is drawn by ``layout/brw_core.tcl``,
one Magic script that places the kit's device cells from its size table and
wires them by hand. The core is 81.2 x 47.2 um. ``make layout`` writes
``build/gds/brw_core.gds`` and ``make picture`` draws ``doc/brw_core.png``
from it.

.. image:: brw_core.png

1. Floor plan
=============

The core is built in rows from the south edge, with the power-on block east
of them. The regions are given in the following table, in um from the
lower left corner.

==============  ======================  =========================================================
Region          Extent                  Contents
==============  ======================  =========================================================
nfet row        y 0.6 to 10.0, x 1.0    Every nfet in one substrate ring, whose south side is
                to 81                   the vss rail. MN1, MM and the cascode MC stand at the
                                        west end with their gate contacts in one column, then
                                        MNE and MNF, the latch and restorer nfets with MNR
                                        beside MNI, the shifter nfets and the power-on nfets.
pfet row        y 10.5 to 22.4, x 1.4   The load MP1 and its dummy MP2 side by side in their
                to 60.6                 own rings with ``bias`` as a stub between the gates,
                                        MPP in its own ``vlatch`` ring, the shifter's MP1, the
                                        latch pull-ups in a tall ``vdd`` ring, the restorer's
                                        pfets with MPI in a short ``vdd`` ring, and the shifter
                                        inverters under MC3 to MC5. The trip capacitor XCT
                                        lies over the east end.
Tracks          y 22.8 to 24.8          ``vshift``, ``trip`` and ``s8`` on metal 2, ``vlatch``
                                        on metal 3.
Tap row         y 25.2 to 46.5, x 0.55  The twenty tap units between two dummies, with the
                to 55.6                 ratio capacitors CA8 to CA19 over them on metal 3 and 4.
Power-on block  x 60.6 to 81.2          A corridor from the west, the ``vdd`` ring with MF and
                                        MK, the ``held`` ring with MQ, MP and MH, the shifter's
                                        MPB in its own ``b1`` well above them, CD and CS over
                                        MPB and CH on top.
==============  ======================  =========================================================

``s8`` leaves its tap on metal 1, runs west on metal 2 to the gap between
the load pair and MPP, and comes down on metal 3 and under MN1 to MC's
gate, clear of ``sense`` and ``bias``. ``b1`` runs east on metal 2 along
the top of the nfet row to MPB, and ``clearb`` runs west on metal 2 from
MPI and MNI to MPP and MNE. Under the power-on block the nfets reach one
set of metal 2 tracks and the pfets another, joined at the foot of the
capacitor leads, so that their metal 1 lines never cross.

2. Pins
=======

Every port is labelled on metal in the top cell, as given in the following
table.

======  =======  ===============  ==========================================
Port    Layer    Label at (um)    Place
======  =======  ===============  ==========================================
sense   metal 2  0.15, 8.81       West edge
bias    metal 1  7.83, 15.50      Stub between the gates of MP1 and MP2
clear   metal 2  33.71, 0.15      South edge
vdd     metal 3  24.82, 0.15      South edge
vss     metal 1  0.20, 0.60       West end of the rail
flag    metal 2  40.77, 0.15      South edge
======  =======  ===============  ==========================================

3. Checks
=========

``signoff run signoff/brw_core.toml`` checks the GDS with the kit's KLayout
deck and Magic's full rules, matches it against ``build/lvs/brw_core.spice``
and runs the extracted core in the ``core`` bench at five corners. A passing
LVS prints ``PASS  lvs  1 of 1 items passed``, its item reads ``82 devices
and 6 ports match``, and netgen's log ends with ``Circuits match
uniquely.`` The planted fault ``layout_open`` leaves out the via that joins
``n0`` to the gate of the shifter's MP1, and LVS must then fail.

4. Ratio capacitors
===================

Each tap node n carries a MIM to ``vlatch`` of C = C_node k / (1 - k), with
k = n / 20 and C_node the node's capacitance to vss in the extracted core.
At ``s8`` the gate of MC adds 8.6 fF, read at idle at tt from the extracted
core in the ``core`` bench. The sizes are given in the following table.
Each drawn capacitor is within 2.5 % of C_node k / (1 - k) in the final
extraction.

======  =====  ============  ==========
Node    k      C_node (fF)   W = L (um)
======  =====  ============  ==========
s8      0.40   16.2          2.17
s9      0.45   4.5           1.21
s10     0.50   4.6           1.36
s11     0.55   4.5           1.50
s12     0.60   4.6           1.69
s13     0.65   4.5           1.91
s14     0.70   4.5           2.14
t3      0.75   8.4           3.40
s16     0.80   4.5           2.88
t4      0.85   8.4           4.70
s18     0.90   4.8           4.48
t5      0.95   10.3          9.74
======  =====  ============  ==========
