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

The findings are listed in the following table.

===  ==========================================  ========  ==================================================  ======================================================  ==============================================
No.  Failing case                                Severity  Fix                                                 Covered by                                              Status
===  ==========================================  ========  ==================================================  ======================================================  ==============================================
1    A plain leakage stage moves its trip by     blocks    The load's gate is held 0.4 of the rail below its   ``make form`` (both forms at 0, 27 and 70 C at tt,      Form A kept: +29 / -43 mV at tt (``make
     0.2 to 0.6 V from 27 to 70 C                          source (form A)                                      sf, fs), then ``trip_over_temperature``                  form``); see the design notes, entry 1
2    The divider is an RC line too slow for      breaks    Well capacitance in the schematics; MIM caps to     ``dip_sets_flag`` and ``no_false_set`` at every         Lag seen (false set at tt before the fix, dip
     the 3 ms dip at ss_cold                     a row     ``vdd`` of C_well k / (1 - k) on divider and tap    corner                                                   unseen at ss_cold); tt met after it, ss_cold
                                                           string nodes                                                                                                 still slow (entries 7 and 8)
3    Default gmin and abstol are as large as     gap       ``gmin=1e-15 abstol=1e-15`` in ``[spice]``          ``make gmin``: ss_cold trip at gmin 1e-17 against       Recorded in ``doc/gmin.txt``
     the circuit's currents                                                                                    1e-15                                                   
4    A trip step scaled from one tap misreads    gap       The ``divider`` bench finds each code's trip in     ``trim_step``, ``trim_monotonic`` and the planted       Bench takes the whole chain's switching point
     the step                                              DC with the whole chain                             tap fault                                               (entry 5)
5    Leakage moves 30 to 170 times across        breaks    Strings sized from measured wide-unit leakage;      ``iq_typical``, ``iq_fast_hot``,                        3.1 nA at tt, 349 nA at ff_hot (stretch row
     corners                                     budgets   5 ms clear                                          ``function_every_corner`` at ss_cold                    missed)
6    sf and fs push the untrimmed trip out of    breaks    Graded divider spanning 1.23 to 1.90 V at tt        ``untrimmed_code`` at sf and fs,                        fs code 29, sf code 3 (``divider`` runs,
     the trim range                              a row                                                         ``untrimmed_code_mismatch``                             entry 6)
7    Out-of-range answers come back as valid     gap       End checks in the trim search and in every          tcltest cases "no code sets" and "every code sets",     tcltest suite passes; a missing trim stops the
     numbers                                               bisection                                           window cases of ``bisect``                              bench with no figure
8    Idle pull-ups load the taps                 budget    Loads kept off the bias: the input load's gate is   ``divider`` bench with every stage loaded;             Recorded in ``doc/taps.txt``
                                                           on a divider node                                   ``make taps`` at ss_cold and ff_hot
===  ==========================================  ========  ==================================================  ======================================================  ==============================================

2. Checked with no fault
========================

The review found no fault in the chain's polarity, the latch's two states or
the clear path. The whole-circuit sequence at tt (``function`` bench) walks
through power-up, clear, dip, hold and clear with no wrong flag level.
