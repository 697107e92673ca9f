.. ----------------------------------------------------------------------------
.. review_runs.rst  recorded runs for the design review's findings
.. ----------------------------------------------------------------------------

======================
Design-review runs
======================

The runs below are make targets outside CI. Their figures were copied
from the targets' output on 2026-12-21; each section says whether it ran
on this revision's circuit or the last one's.
They use the Makefile's standalone headers, which load the devices and the
passives of each corner as the sign-off configuration does, the divider's
schematic and the core as extracted from its layout.

1. Simulator floor at ss_cold (``make gmin``)
=============================================

The trim search at 1.45 V and 27 C, then the slow falling trip at 0 C with
that code, was run at the ss process with high passives, with ``gmin`` at
1e-17 (the sign-off value) and at 1e-19, on the extracted core. The results
are given in the following table (``make gmin``, this revision).

==========  =====  ========
gmin        Code   Trip (V)
==========  =====  ========
1e-17       14     1.4308
1e-19       14     1.4310
==========  =====  ========

The two trips agree to 0.2 mV, inside the 2 mV
that the plan asks. The DC sweeps of the divider are more sensitive: at
1e-15 their ss_cold trips moved 3 to 16 mV, which is why the sign-off
``gmin`` is 1e-17 (design notes, entry 20).

2. Tap loading
==============

The tap levels of the armed macro at code 13 were compared with those of
the divider and the latch alone on the first circuit (``make taps`` of that
revision): ``sense`` and ``bias`` moved under 0.07 mV and the supply taps
sagged by at most 0.51 mV at ss_cold. The target is no longer kept, because
the drawn core is simulated as one extracted netlist in which the latch is
not a cell of its own. The ``divider`` bench loads the string with the whole
extracted core at every corner.

3. Crossings (``make crossings``)
=================================

The whole-circuit sequence (``function``), the rail events (``events``)
and the outages of the power-on set (``outage``) were run once at the
crossings of the specification's ranges, each after its own trim at 27 C,
on the extracted core of this revision. The events and the outages ran at
the crossing's own rail, not at 1.8 V. The results are given in the
following table (``make crossings``, this revision, run on 2026-12-21).

==================  =======  =======  ====  ======  ====  ===============  =========  =============  ============
Crossing            Devices  R and C  Temp  Rail    Code  Sequence errors  Dip (ms)   Low-rail flag  Lowest flag
                                                                                                     after outages
==================  =======  =======  ====  ======  ====  ===============  =========  =============  ============
slow and cold       ss       high     0 C   1.62 V  14    0                0.595      26 uV          1.62 V
fast, hot, low      ff       low      70 C  1.62 V  10    0                0.0059     28 uV          1.62 V
passives low        ss       low      0 C   1.62 V  15    0                0.551      26 uV          1.62 V
passives high       ff       high     70 C  1.98 V  10    0                0.0071     20 uV          1.98 V
==================  =======  =======  ====  ======  ====  ===============  =========  =============  ============

Every crossing clears, sets in the dip, holds the flag and clears again,
and every outage of 1 us to 1 ms, with ramps back of 1 us, 100 us and
10 ms, leaves the flag at the rail. No block stopped working, so no row was
added for the crossings.

4. Held near the trip (``make near-trip-hold``)
===============================================

The armed macro at its trimmed code was held 25 and 40 mV above its slow
falling trip for 200 ms, its rail reached at 1 V/s from 1.8 V after the
power-up and the clear, and its supply current averaged over the last
50 ms of the hold. Beside it is the current of the DC sweep of the armed
macro at the same rail, opened 50 mV above it. The DC fold lies up to
20 mV above the slow trip at fs, where a held rail below it would set the
flag given seconds, so no hold was taken closer. The results are given in
the following table (``make near-trip-hold``, this revision, run on
2026-12-21, extracted core).

=======  ====  ==============  ==============  ==========  ==============  ==========
Corner   Code  Slow trip (V)   Above the trip  Held (nA)   DC sweep (nA)   ``n0`` (V)
=======  ====  ==============  ==============  ==========  ==============  ==========
tt       12    1.4592          25 mV           2.772       2.772           1.4489
tt       12    1.4592          40 mV           2.798       2.798           1.4713
fs       29    1.4542          25 mV           133.6       133.6           1.4388
fs       29    1.4542          40 mV           134.2       134.2           1.4615
ss_cold  14    1.4308          25 mV           0.05157     0.05347         1.4250
ss_cold  14    1.4308          40 mV           0.05373     0.05572         1.4476
=======  ====  ==============  ==============  ==========  ==============  ==========

The held and the swept currents agree to within 4 % at each corner, so the
DC sweep of the ``near_trip`` bench reads what a part held there draws.
``n0`` stays within 40 mV of the rail while held, at 0.97 of it or more. The fs current is the
clear state's leakage at that rail, not a parked first stage: the same
part draws 152 nA armed at 1.8 V (datasheet, section 3.2).
