.. ----------------------------------------------------------------------------
.. design_review.rst  review findings, fixes and the runs that cover them
.. ----------------------------------------------------------------------------

===============
Design review
===============

The plan was reviewed before design work against the specification alone.
Each finding below gives the failing case, its severity, the fix and the
test or run that covers it. The status column gives what the first
transistor circuit showed, with the run that showed it.

1. Findings
===========

The findings are listed in the following table. The status column gives
what the transistor circuit of this revision showed, and the run that
showed it.

===  ==========================================  ========  ==================================================  ======================================================  ==================================================
No.  Failing case                                Severity  Fix                                                 Covered by                                              Status
===  ==========================================  ========  ==================================================  ======================================================  ==================================================
1    A plain leakage stage moves its trip by     blocks    The load's gate is held half the rail below its     ``make form`` (both forms at 0, 27 and 70 C at tt,      Form A kept, -17 and +38 mV at tt (``make form``);
     0.2 to 0.6 V from 27 to 70 C                          source (form A)                                     sf, fs), then ``trip_over_temperature``                 row met at every corner (``signoff run``)
2    The divider is an RC line too slow for      breaks    Well capacitance in the schematics; MIM pairs to    ``dip_sets_flag`` and ``no_false_set`` at every         False set at tt before the fix (design notes,
     the 3 ms dip at ss_cold                     a row     both rails on every divider node (entry 17), MIMs   corner                                                  entry 7); both rows met at every corner, dip
                                                           toward ``vlatch`` on the tap string                                                                         1.90 ms at ss_cold (``signoff run``)
3    Default gmin and abstol are as large as     gap       ``gmin=1e-17 abstol=1e-15`` in ``[spice]``          ``make gmin``: ss_cold trip at gmin 1e-19 against       gmin 1e-15 moved the ss_cold DC trips 3 to 16 mV
     the circuit's currents                                                                                    1e-17                                                   (design notes, entry 20); see ``doc/review_runs.rst``
4    A trip step scaled from one tap misreads    gap       The ``divider`` bench finds each code's trip in     ``trim_step``, ``trim_monotonic`` and the planted       Bench takes where n0 falls through half of vlatch
     the step                                              DC with the whole chain                             tap fault                                               in a falling DC sweep (design notes, entries 13
                                                                                                                                                                       and 21); the planted fault is caught
5    Leakage moves 30 to 170 times across        breaks    Strings sized from measured wide-unit leakage;      ``iq_typical``, ``iq_fast_hot``,                        3.9 nA at tt, 360 nA at ff_hot (stretch row
     corners                                     budgets   5 ms clear                                          ``function_every_corner`` at ss_cold                    missed); sequence met at ss_cold
                                                                                                                                                                       (``signoff run``)
6    sf and fs push the untrimmed trip out of    breaks    Graded divider spanning 1.24 to 1.88 V at tt        ``untrimmed_code`` at sf and fs,                        sf code 2, fs code 28, mismatch codes 8 to
     the trim range                              a row                                                         ``untrimmed_code_mismatch``                             15 (``signoff run``)
7    Out-of-range answers come back as valid     gap       End checks in the trim search and in every          tcltest cases "no code sets" and "every code sets",     tcltest suite passes; a missing trim stops the
     numbers                                               bisection                                           window cases of ``bisect``                              bench with no figure
8    Idle pull-ups load the taps                 budget    Loads kept off the bias: the input load's gate is   ``divider`` bench with every stage loaded;              ``sense`` and ``bias`` within 0.07 mV, supply
                                                           on a divider node                                   ``make taps`` at ss_cold and ff_hot                     taps within 0.51 mV (``make taps``)
===  ==========================================  ========  ==================================================  ======================================================  ==================================================

2. Checked with no fault
========================

The review found no fault in the chain's polarity, the latch's two states or
the clear path. The whole-circuit sequence at tt (``function`` bench) walks
through power-up, clear, dip, hold and clear with no wrong flag level.

3. Second round: the first transistor circuit
=============================================

The first transistor circuit was run as a product is used, from a power-up
and a finite clear, and the plan was read again with its netlists. The
cases and what this revision does about them are given in the following
table. The covering rows are project rows of the sign-off configuration
unless they are rows of the specification, and the statuses give the
figures of the ``signoff run`` of this revision unless they name another
run.

====  ==============================================  ========  ===============================================  ====================================================  ===============================================
Case  Failing case                                    Severity  Fix                                              Covered by                                            Status
====  ==============================================  ========  ===============================================  ====================================================  ===============================================
R1    A 0 V outage of 10 us to 1 ms then a 100 us     breaks    MIM capacitor from the rail to ``trip`` (CT);    ``outage_sets_flag`` at every corner                  Partly met: 100 us and 1 ms set the flag at every corner; 10 us fails at ss_cold and sf, pending (design notes, entry 19)
      ramp leaves the flag clear at ss_cold                     weak two-device b4 pull-down in the NOR;
                                                                stronger NOR pull-up
R2    ``sense`` settles over tens of ms at sf; the    breaks    Every divider node on a MIM pair in its          ``step_trip_agreement``, ``dip_sets_flag`` right       Ratios land within about 1 mV; ``dip_sets_flag`` 1.95 ms at ss_cold; ``step_trip_agreement`` missed at ss_cold and sf, pending
      benches hid it by starting from an operating              incremental ratio; benches start from a           after a 5 ms clear
      point with ``clear`` held                                 power-up and a 5 ms clear
R3    The trim probe reads another part than the      gap       Tester with one history from power-up; the       tcltest cases of the tester's words; ``trim``         Fixed; trim codes 11, 14, 10, 2 and 28 at tt, ss_cold, ff_hot, sf and fs
      one in use (C1)                                           protocol's clear carries its width and the read
                                                                its wait
R4    The tap string has no MOS decoupling            gap       MC3 to MC5, gate on ``vlatch`` and body on the   the schematic; ``function_every_corner``              Built; MC3 to MC5 in ``brw_latch`` and drawn
      capacitors                                                tap, beside the MIM ratio capacitors
R5    The divider bench started some sweeps from      gap       The trip is where ``n0`` falls through half of   ``trim_step`` with no fallback note                   Fixed; no fallback note, and a sweep that falls back is run again and must agree within 0.2 mV
      ngspice's transient fallback                              ``vlatch``; Newton gets 500 iterations
C1    Trim and bisection share a clear-settling       gap       As R3; the trip is the slow falling ramp,         ``trim``, ``drift``                                   Fixed as R3
      error                                                     never a bisection with the trim's probe
C2    A rise from 1.62 to 1.98 V with the flag        breaks    Held already in the first circuit; kept as rows   ``rise_no_false_set``, ``fall_no_false_set``           Held; the flag peaks under 6 uV after both steps at every corner
      clear sets it
C3    Trim range and 25 mV step cannot both hold at   breaks    Load W=4 L=8 and input nfet W=48 L=1 at half     ``trim_step``, ``untrimmed_code``                     Fixed; ``trim_step`` 20.7 mV at sf, codes 2 to 28
      sf and fs                                                 the rail below its source; divider graded for
                                                                uniform steps at sf
C4    Stored tap charge brings the flag up clear      breaks    As R1                                            ``outage_sets_flag``                                  Open as R1, pending
      after a short outage
D1    MIM against a fixed well cannot hold ``bias``   breaks    Like-capacitor MIM pairs 20 times the well;      ``step_trip_agreement``                               Built; the row stays pending for another cause (R2)
      and ``sense`` across the capacitor corners                ``bias`` on unit MIMs with its MOS loads
                                                                balanced; tree-node MIMs for the selected code
D2    Grading 1/k linearly gives uneven steps         breaks    Taps graded on the measured sf trips so that     ``trim_step``                                         Fixed; sf steps 16.2 to 20.7 mV
                                                                the sf steps are equal
D3    A falling-step trim probe departs from the      gap       The trim holds the rail at 1.45 V; the trip is   ``trim``, ``drift``                                   Fixed as R3
      specified procedure                                       the slow falling ramp
D4    After an outage ``n0`` survives; the top MOS    breaks    As R1; MC5 is small beside the MIM at ``t5``     ``outage_sets_flag``                                  As R1
      capacitor is in depletion
D5    A core bench with ideal ``sense`` and ``bias``  gap       Load and dummy side by side, ``bias`` a short    ``core_function`` with the divider's netlist           Built; ``core_function`` met at every corner; ``bias`` couples 2.93 fF to ``vlatch`` and 3.16 fF to ``trip``
      cannot see layout coupling onto ``bias``                  stub; the core bench takes the divider netlist
====  ==============================================  ========  ===============================================  ====================================================  ===============================================

4. Third round: the circuit in use
==================================

The circuit with every row met was run as a product is used, and the plan
of this revision was read once more by a reviewer with no part in it. The
cases and what this revision does about them are given in the following
table. The figures of the covering rows are those of the results page,
``doc/results.rst``, which names its run; figures given here name their
own run.

====  ==============================================  ========  ===============================================  ====================================================  ===============================================
Case  Failing case                                    Severity  Fix                                              Covered by                                            Status
====  ==============================================  ========  ===============================================  ====================================================  ===============================================
N1    A rail held 4.5 mV above the trip parks ``n0``  breaks    Cascode on the input nfet; feedback MNF from     ``near_trip_excess``; ``make energy``                 Fixed; ``n0`` rests no lower than 0.91 of
      mid-rail and the macro draws 0.6 to 1.1 uA;     budgets   ``b1``; first inverter pulled down by a matched                                                        ``vlatch`` at any corner, and the trip costs
      the trip costs 197 pJ at ss_cold                          off-state lvt pfet; precharge of ``n0`` during                                                         under 4 pJ (design notes, entry 30)
                                                                a clear
N2    A trim read at sf flips with the probes before  gap       Precharge of ``n0`` during each clear; MM        ``trim_reads_agree``; tcltest cases of ``reads``      Fixed; the reads agree at every corner
      it                                                        matched to ``nc``; the search opens with a                                                              (entries 33 and 34)
                                                                300 ms clear; tester edges of 100 ns
N3    A 10 us loss of the rail comes back clear at    breaks    ``brw_poweron``: armed above a reset level,      ``outage_sets_flag`` with 1 us to 1 ms outages and    See the results page
      ss_cold and sf                                            drives ``trip`` high on the next rise until      1 us to 10 ms ramps
                                                                ``vlatch`` has followed
N4    One part in ten at fs cannot be trimmed         breaks    Left to the next revision, which changes the     ``make population``                                   Open, ``trim_range_population`` in the pending
                                                                divider                                                                                                list
E1    Leakage alone exceeds an absolute near-trip     gap       The row holds the excess over the current        ``near_trip_excess``                                  As planned
      limit at fs                                               200 mV above the trip
E2    MM moved to ``b1`` would break the latched      breaks    MM kept on ``trip``; the precharge removes the   ``trim_reads_agree``, ``clear_after_long_trip``       No second device: the state it served no longer
      state                                                     state in which ``n0`` is low through a clear                                                           occurs (entry 34)
E3    The sf to fs spread lies in ``a``, not in       breaks    Left to the next revision                        ``make population``                                   Open with N4
      ``|C0|``
E4    A power-on set reset by any fall sets the       breaks    Reset level a rail voltage between the latch's   ``dip_pair_no_false_set``, ``outage_sets_flag``       See the results page
      flag inside the supply range                              hold level and 1.62 V
E5    Feedback gated by ``b1`` alone has no gain      breaks    ``b1`` switches where ``n0`` is n Ut ln 100      ``near_trip`` on a 0.2 mV grid, ``lowest_n0_share``   Fixed (entry 30)
      where ``n0`` parks                                        below ``vshift``, by a pull-down matched to its
                                                                pull-up; the cascode narrows the band
E6    The dip table read as a settled part's; its fs  gap       Start named; fs times withdrawn; row status      Datasheet, 3.4 and 7; README                          Fixed
      row was not reproduced; the mismatch row is               given by corner
      met at tt alone
====  ==============================================  ========  ===============================================  ====================================================  ===============================================
