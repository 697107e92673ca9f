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
1    A plain leakage stage moves its trip by     blocks    The load's gate is held 0.45 of the rail below its  ``make form`` (both forms at 0, 27 and 70 C at tt,      Form A kept, -9 and +23 mV at tt (``make form``);
     0.2 to 0.6 V from 27 to 70 C                          source (form A)                                     sf, fs), then ``trip_over_temperature``                 row met at every corner (``signoff run``)
2    The divider is an RC line too slow for      breaks    Well capacitance in the schematics; MIM caps to     ``dip_sets_flag`` and ``no_false_set`` at every         False set at tt before the fix (design notes,
     the 3 ms dip at ss_cold                     a row     ``vdd`` of C_well k / (1 - k) on divider nodes and  corner                                                  entry 7); both rows met at every corner after it
                                                           toward ``vlatch`` on the tap string                                                                         (``signoff run``)
3    Default gmin and abstol are as large as     gap       ``gmin=1e-15 abstol=1e-15`` in ``[spice]``          ``make gmin``: ss_cold trip at gmin 1e-17 against       Fails: 11.6 mV against 2 mV (``make gmin``,
     the circuit's currents                                                                                    1e-15                                                   ``doc/review_runs.rst``); pending
4    A trip step scaled from one tap misreads    gap       The ``divider`` bench finds each code's trip in     ``trim_step``, ``trim_monotonic`` and the planted       Bench takes the first inverter's switching point
     the step                                              DC with the whole chain                             tap fault                                               in a falling DC sweep (design notes, entries 5
                                                                                                                                                                       and 13); the planted fault is caught
5    Leakage moves 30 to 170 times across        breaks    Strings sized from measured wide-unit leakage;      ``iq_typical``, ``iq_fast_hot``,                        4.0 nA at tt, 363 nA at ff_hot (stretch row
     corners                                     budgets   5 ms clear                                          ``function_every_corner`` at ss_cold                    missed); sequence met at ss_cold
                                                                                                                                                                       (``signoff run``)
6    sf and fs push the untrimmed trip out of    breaks    Graded divider spanning 1.24 to 1.88 V at tt        ``untrimmed_code`` at sf and fs,                        sf code 2, fs code 28 or 29, mismatch codes 7 to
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
