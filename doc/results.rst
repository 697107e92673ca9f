.. ----------------------------------------------------------------------------
.. results.rst  sign-off results, written by make results
.. ----------------------------------------------------------------------------

==============================
bootrailwatch sign-off results
==============================

1. Run
======

This page is written by ``make results`` from ``doc/results.tcl`` and is not
edited by hand. Its figures come from the reports that ``signoff run`` wrote
for each configuration (``report.json`` and ``spec/values.csv`` in its
folder under ``build/signoff``), in the following run: CI run of commit
7514ddd on a clean clone (.ci/run with an empty HOME, 2026-12-21; make test
took 1806 s).

The verdict of each configuration is given below as signoff printed it,
rebuilt from the states of the checks in its report.

::

    SIGNOFF OPEN bootrailwatch (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS brw_core: 6 passed; not applicable: lef, rebuilt, goals

2. Configuration bootrailwatch
==============================

The configuration is ``signoff/bootrailwatch.toml``, judged by signoff 1.6c.

2.1 Rows
--------

The rows of the specification are given in the following table. The worst
value is taken over the row's corners, conditions and samples, and is given
with the corner, conditions and sample where it occurred. A stretch row is
printed and gates nothing.

=================================  ====  ====  =====  ==========  ===================  ==============
Row                                Min   Max   Unit   Worst       Corner               Status
=================================  ====  ====  =====  ==========  ===================  ==============
``iq_typical``                           100   nA     3.511       tt                   met
``iq_fast_hot``                          300   nA     352.2       ff_hot               stretch missed
``trim_step``                            25    mV     19.67       sf                   met
``trim_monotonic``                 0           mV     9.38        ss_cold              met
``untrimmed_code``                 1     30    code   2           sf temp=27           met
``untrimmed_code_mismatch``        1     30    code   9           tt temp=27 sample 8  met
``trip_trimmed``                   1.42  1.48  V      1.4592      tt temp=27           met
``trip_over_temperature``          1.33  1.57  V      1.5126      fs temp=70           met
``trip_over_temperature_stretch``  1.4   1.5   V      1.5126      fs temp=70           stretch missed
``dip_sets_flag``                        3     ms     0.6427      ss_cold vdd=1.8      met
``no_false_set``                         0.18  V      2.3641e-05  sf vdd=1.8           met
``flag_holds``                     1.62        V      1.8         ff_hot vdd=1.8       met
``ramp_sets_flag``                 1.62        V      1.8         tt vdd=1.8           met
``function_typical``                     0     count  0           tt                   met
``function_every_corner``                0     count  0           tt                   met
``model_agreement``                      15    mV     13.52       ss_cold              met
``model_agreement_quick``                15    mV     2.78        tt                   met
``near_trip_excess``                     20    nA     -0.03239    ss_cold              met
``trim_reads_agree``                     0     count  0           tt                   met
``clear_after_long_trip``                0.18  V      2.7368e-05  ff_hot               met
``dip_pair_no_false_set``                0.18  V      5.9746e-06  ff_hot               met
``outage_sets_flag``               1.45        V      1.62        ss_cold              met
``rise_no_false_set``                    0.18  V      5.9746e-06  ff_hot               met
``fall_no_false_set``                    0.18  V      6.9191e-08  tt                   met
``step_trip_agreement``                  5     mV     9.23        ss_cold              pending
=================================  ====  ====  =====  ==========  ===================  ==============

The rows that are not met stand in signoff/pending with the following
reasons.

``step_trip_agreement``
    missed at ss_cold (9.2 mV against at most 5 mV; 3.3 to 4.0 mV elsewhere,
    standalone step_trip on the extracted core), the trip read 3 ms after a
    step lying below the slow falling trip; the cascode of attempt 4 closed
    sf (14.1 to 4.0 mV) and cut ss_cold from 40.4 mV, but the divider's tree
    MIMs, set for the old pull of n0 on sense, now leave sense off its ratio
    after a step; four attempts in doc/failures.rst, entry 23, and the
    divider is changed in the next revision

The spec check noted the following.

- iq_typical: the specification states the quiescent current at the typical
  corner, 1.8 V and 27 C
- brw_divider, sky130_fd_sc_hd__inv_2: simulated from the SPICE netlist,
  with no layout extracted
- sky130_fd_sc_hd__inv_2, brw_divider: simulated from the SPICE netlist,
  with no layout extracted
- function_typical: the main function at the typical corner alone, beside
  the row at every corner
- the project's own commands, whose figures are taken as printed: idle,
  divider, trim, drift, events, function, model, model_quick and 4 more

2.2 Values by corner
--------------------

The worst value of each row at each corner, over the row's conditions and
samples, is given in the following table, with the netlist that was
simulated. A blank cell is a corner at which the row is not measured.

=================================  =====  =========  ==========  ==========  ==========  ==========  ==========
Row                                Unit   Netlist    tt          ff_hot      ss_cold     sf          fs
=================================  =====  =========  ==========  ==========  ==========  ==========  ==========
``iq_typical``                     nA     schematic  3.511
``iq_fast_hot``                    nA     schematic              352.2
``trim_step``                      mV     schematic  16.3        19.5        14.25       19.67       14.06
``trim_monotonic``                 mV     schematic  14.14       16.87       9.38        15.38       10.22
``untrimmed_code``                 code   schematic  12          10          14          2           29
``untrimmed_code_mismatch``        code   schematic  9
``trip_trimmed``                   V      schematic  1.4592      1.4591      1.4526      1.4584      1.4542
``trip_over_temperature``          V      schematic  1.4986      1.4992      1.4786      1.4606      1.5126
``trip_over_temperature_stretch``  V      schematic  1.4986      1.4992      1.4786      1.4606      1.5126
``dip_sets_flag``                  ms     schematic  0.0621      0.0069      0.6427      0.1337      0.0261
``no_false_set``                   V      schematic  2.1694e-05  2.3279e-05  2.3544e-05  2.3641e-05  2.1314e-05
``flag_holds``                     V      schematic  1.8         1.8         1.8         1.8         1.8
``ramp_sets_flag``                 V      schematic  1.8         1.8         1.8         1.8         1.8
``function_typical``               count  schematic  0
``function_every_corner``          count  schematic  0           0           0           0           0
``model_agreement``                mV     schematic  3.63        1.82        13.52       5.35        1.15
``model_agreement_quick``          mV     schematic  2.78
``near_trip_excess``               nA     schematic  -0.3297     -18.22      -0.03239    -0.05121    -7.663
``trim_reads_agree``               count  schematic  0           0           0           0           0
``clear_after_long_trip``          V      schematic  2.4997e-05  2.7368e-05  2.5024e-05  2.5891e-05  2.4094e-05
``dip_pair_no_false_set``          V      schematic  5.4874e-06  5.9746e-06  5.3446e-06  5.3106e-06  5.7248e-06
``outage_sets_flag``               V      schematic  1.8         1.98        1.62        1.8         1.8
``rise_no_false_set``              V      schematic  5.4874e-06  5.9746e-06  5.3321e-06  5.269e-06   5.7248e-06
``fall_no_false_set``              V      schematic  6.9191e-08  6.0681e-08  6.8968e-08  5.8931e-08  6.094e-08
``step_trip_agreement``            mV     schematic  3.25        3.48        9.23        4.03        3.94
=================================  =====  =========  ==========  ==========  ==========  ==========  ==========

3. Configuration brw_core
=========================

The configuration is ``signoff/brw_core.toml``, judged by signoff 1.6c.

3.1 Layout
----------

The checks of the drawn cells are given in the following table.

=====  ============  ======  ====================================================================================
Check  Cell          Status  Result
=====  ============  ======  ====================================================================================
DRC    ``brw_core``  passed  no violation
LVS    ``brw_core``  passed  82 devices and 6 ports match
PEX    ``brw_core``  passed  502.4 fF and 0 resistors of wiring in build/signoff/brw_core/netlists/brw_core.spice
=====  ============  ======  ====================================================================================

The size of each cell from LVS, and its wiring capacitance from extraction
where it was run, are given in the following table.

============  ==========  ===========
Cell          Area (um2)  Wiring (fF)
============  ==========  ===========
``brw_core``  3833.9      502.4
============  ==========  ===========

LEF is not applicable (no block is handed over with a LEF).

The drawn checks noted the following.

- DRC: density rules run only on cells with density = true
- DRC: antenna rules are not run
- PEX: wire resistance is extracted only where parasitics = "rc"

3.2 Rows
--------

The rows of the specification are given in the following table. The worst
value is taken over the row's corners, conditions and samples, and is given
with the corner, conditions and sample where it occurred. A stretch row is
printed and gates nothing.

=================  ===  ===  =====  =====  ======  ======
Row                Min  Max  Unit   Worst  Corner  Status
=================  ===  ===  =====  =====  ======  ======
``core_function``       0    count  0      tt      met
=================  ===  ===  =====  =====  ======  ======

The spec check noted the following.

- decks with kit devices that are in no layout: core (602)
- mismatch was not simulated

3.3 Values by corner
--------------------

The worst value of each row at each corner, over the row's conditions and
samples, is given in the following table, with the netlist that was
simulated. A blank cell is a corner at which the row is not measured.

=================  =====  =======  ==  =======  ======  ==  ==
Row                Unit   Netlist  tt  ss_cold  ff_hot  sf  fs
=================  =====  =======  ==  =======  ======  ==  ==
``core_function``  count  layout   0   0        0       0   0
=================  =====  =======  ==  =======  ======  ==  ==
