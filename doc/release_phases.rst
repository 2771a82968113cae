.. This file is written by scripts/crossings.py (make release). Edit the script, not this file.

=================================
Daysine power-down release phases
=================================

The chip bench ran at the typical corner with pd released at three phases of clk, outside CI. The runs use a copy of the chip bench that runs 2 us longer than the committed one, because a release after the clock edge at 1 us reaches the logic a cycle later than the bench's own release at 0.75 us.

Run
===

====================  =============================================
Item                  Value
====================  =============================================
Date                  2026-12-24 01:45 UTC
Commit                938c493
Machine               vm, AMD EPYC, 8 cores, Linux 6.18.44-fc-v5701
Simulations at once   3
CPU time of all runs  47.3 min
====================  =============================================

The working tree had changes to ``doc/crossings.rst``, ``doc/design_review.rst``, ``doc/failures.rst``, ``signoff/pending`` against that commit (digest 193f9b97007d of git diff). It changed again while the runs went on, so some runs may have read later files.

Each simulation ran one bench at one corner with one ngspice thread. The CPU time of a run is that of signoff and its ngspice process.

=======================  =======  ========
Run                      CPU (s)  Wall (s)
=======================  =======  ========
chip, clk_high           897      901
chip, before_rising_2ns  985      988
chip, after_rising_2ns   955      959
=======================  =======  ========

Results
=======

Ready is the time from the pd release to the first rise of the ready pin. Wake is the chip bench's own wake_us, from the release to the end of the first period that meets the level row, and the level error is that of the first period.

=======================================================  ========  ========  =========  ==============  ===========
Release                                                  tpd       Ready     Wake       Level error     Rows missed
=======================================================  ========  ========  =========  ==============  ===========
in the high phase, 250 ns after the rising edge at 1 us  1.25 us   16.27 us  31.76 us   0.089 % of FS   none
2 ns before the rising edge at 2 us                      1.998 us  15.52 us  31.012 us  0.0891 % of FS  none
2 ns after the rising edge at 1 us                       1.002 us  16.51 us  32.008 us  0.0891 % of FS  none
=======================================================  ========  ========  =========  ==============  ===========
