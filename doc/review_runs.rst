.. ----------------------------------------------------------------------------
.. review_runs.rst  recorded runs for the design review's findings
.. ----------------------------------------------------------------------------

======================
Design-review runs
======================

The runs below are make targets outside CI. Their figures were copied here
by hand from the targets' output on 2026-12-20, with the circuit of this
revision. Both use the Makefile's standalone header, which loads the kit's
``ss`` or ``ff`` section with typical passives, so the MIM capacitors are
nominal rather than high or low.

1. Simulator floor at ss_cold (``make gmin``)
=============================================

The trim search at 1.45 V and 27 C, then the trip bisection at 0 C with
that code, was run at the ss process with ``gmin`` at 1e-15 and at 1e-17.
The results are given in the following table.

==========  =====  ========
gmin        Code   Trip (V)
==========  =====  ========
1e-15       13     1.4456
1e-17       13     1.4572
==========  =====  ========

The two trips differ by 11.6 mV against the 2 mV that the plan asks for,
so the check fails. At 0 C and ss the divider carries about 2 pA, and
``gmin`` on its 162 nodes takes a few percent of that, which moves the
sense ratio. The sign-off figures at ss_cold therefore carry an error of
about 12 mV from the simulator. The fix is either a lower ``gmin`` in the
sign-off options, which must then be checked at 1e-19, or a divider that
carries more current; neither is made yet, and the item stands in the
pending list.

2. Tap loading
==============

The tap levels of the armed macro at code 13 were compared with those of
the divider and the latch alone on the first circuit (``make taps`` of that
revision): ``sense`` and ``bias`` moved under 0.07 mV and the supply taps
sagged by at most 0.51 mV at ss_cold. The target is no longer kept, because
the drawn core is simulated as one extracted netlist in which the latch is
not a cell of its own. The ``divider`` bench loads the string with the whole
extracted core at every corner.
