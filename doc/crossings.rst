.. This file is written by scripts/crossings.py (make crossings). Edit the script, not this file.

=======================
Daysine range crossings
=======================

Each block bench ran once, outside CI, at the crossings of the specification's supply, temperature and process ranges that its corners do not cover.

Cases
=====

==================  =======  ========  ========  ===============  ========================
Case                Process  vdda (V)  vddd (V)  Temperature (C)  Resistors and capacitors
==================  =======  ========  ========  ===============  ========================
ff_hot_low          ff       1.7       1.7       85               low
ff_cold_high        ff       1.9       1.9       -40              low
ss_hot_high         ss       1.9       1.9       85               high
ss_passives_low     ss       1.7       1.7       -40              low
ff_passives_high    ff       1.9       1.9       85               high
vdda_low_vddd_high  ss       1.7       1.9       -40              high
vdda_high_vddd_low  ff       1.9       1.7       85               low
==================  =======  ========  ========  ===============  ========================

Run
===

====================  =============================================
Item                  Value
====================  =============================================
Date                  2026-12-23 07:20 UTC
Commit                f95174f
Machine               vm, AMD EPYC, 8 cores, Linux 6.18.44-fc-v5701
Simulations at once   3
CPU time of all runs  50.4 min
====================  =============================================

The working tree had changes to ``Makefile``, ``benches/bias.sp``, ``benches/chip.sp``, ``benches/sinestep.sp``, ``ci/run``, ``daysine/chip.py``, ``daysine/levels.py``, ``doc/failures.rst``, ``signoff/daysine.toml``, ``spice/daysine_ampstage.spice``, ``spice/daysine_bias.spice``, ``spice/daysine_ota.spice``, ``spice/daysine_sinestep.spice``, ``tests/test_chip.py`` against that commit (digest 3e545685f396 of git diff). It changed again while the runs went on, so some runs may have read later files.

Each simulation ran one bench at one corner with one ngspice thread. The CPU time of a run is that of signoff and its ngspice process.

===============================  =======  ========
Run                              CPU (s)  Wall (s)
===============================  =======  ========
sinestep at ff_hot_low           134      134
sinestep at ff_cold_high         193      193
sinestep at ss_hot_high          137      137
sinestep at ss_passives_low      159      158
sinestep at ff_passives_high     146      145
sinestep at vdda_low_vddd_high   149      149
sinestep at vdda_high_vddd_low   130      131
ampstage at ff_hot_low           118      118
ampstage at ff_cold_high         149      157
ampstage at ss_hot_high          112      122
ampstage at ss_passives_low      125      134
ampstage at ff_passives_high     110      113
ampstage at vdda_low_vddd_high   116      118
ampstage at vdda_high_vddd_low   104      105
ota at ff_hot_low                7        7
ota at ff_cold_high              8        8
ota at ss_hot_high               7        7
ota at ss_passives_low           9        8
ota at ff_passives_high          8        7
ota at vdda_low_vddd_high        8        8
ota at vdda_high_vddd_low        8        7
loop at ff_hot_low               4        4
loop at ff_cold_high             6        5
loop at ss_hot_high              5        4
loop at ss_passives_low          7        7
loop at ff_passives_high         5        5
loop at vdda_low_vddd_high       6        5
loop at vdda_high_vddd_low       4        4
clkgen at ff_hot_low             28       32
clkgen at ff_cold_high           29       33
clkgen at ss_hot_high            28       33
clkgen at ss_passives_low        28       29
clkgen at ff_passives_high       27       28
clkgen at vdda_low_vddd_high     30       30
clkgen at vdda_high_vddd_low     31       33
bias at ff_hot_low               11       11
bias at ff_cold_high             13       13
bias at ss_hot_high              11       12
bias at ss_passives_low          12       13
bias at ff_passives_high         12       14
bias at vdda_low_vddd_high       11       13
bias at vdda_high_vddd_low       12       13
powerdown at ff_hot_low          103      107
powerdown at ff_cold_high        122      128
powerdown at ss_hot_high         105      108
powerdown at ss_passives_low     105      119
powerdown at ff_passives_high    117      137
powerdown at vdda_low_vddd_high  108      130
powerdown at vdda_high_vddd_low  109      115
===============================  =======  ========

Results
=======

The table gives, for each bench and case, every row of the specification and of the project that the bench is judged by, with its figure and verdict. Rows of mismatch samples are not run here.

=========  ==================  =========================  ===============  ==============  ============  =============
Bench      Case                Row                        Figure           Value           Limit         Verdict
=========  ==================  =========================  ===============  ==============  ============  =============
sinestep   ff_hot_low          sine_levels                level_error_pct  0.0979 % of FS  at most 0.5   met
sinestep   ff_cold_high        sine_levels                level_error_pct  0.0992 % of FS  at most 0.5   met
sinestep   ss_hot_high         sine_levels                level_error_pct  0.0999 % of FS  at most 0.5   met
sinestep   ss_passives_low     sine_levels                level_error_pct  0.1184 % of FS  at most 0.5   met
sinestep   ff_passives_high    sine_levels                level_error_pct  0.1001 % of FS  at most 0.5   met
sinestep   vdda_low_vddd_high  sine_levels                level_error_pct  0.0929 % of FS  at most 0.5   met
sinestep   vdda_high_vddd_low  sine_levels                level_error_pct  0.0991 % of FS  at most 0.5   met
ampstage   ff_hot_low          amplitude_codes            gain_error_pct   0.279661 %      at most 1     met
ampstage   ff_cold_high        amplitude_codes            gain_error_pct   0.12481 %       at most 1     met
ampstage   ss_hot_high         amplitude_codes            gain_error_pct   0.114436 %      at most 1     met
ampstage   ss_passives_low     amplitude_codes            gain_error_pct   0.120945 %      at most 1     met
ampstage   ff_passives_high    amplitude_codes            gain_error_pct   0.129895 %      at most 1     met
ampstage   vdda_low_vddd_high  amplitude_codes            gain_error_pct   0.162344 %      at most 1     met
ampstage   vdda_high_vddd_low  amplitude_codes            gain_error_pct   0.132946 %      at most 1     met
ota        ff_hot_low          ota_gain                   gain_db          71.1583 dB      at least 66   met
ota        ff_hot_low          ota_gain_swing             gain_swing_db    39.62785 dB     at least 60   missed
ota        ff_cold_high        ota_gain                   gain_db          71.3816 dB      at least 66   met
ota        ff_cold_high        ota_gain_swing             gain_swing_db    68.10682 dB     at least 60   met
ota        ss_hot_high         ota_gain                   gain_db          72.80138 dB     at least 66   met
ota        ss_hot_high         ota_gain_swing             gain_swing_db    61.83404 dB     at least 60   met
ota        ss_passives_low     ota_gain                   gain_db          72.47358 dB     at least 66   met
ota        ss_passives_low     ota_gain_swing             gain_swing_db    60.93131 dB     at least 60   met
ota        ff_passives_high    ota_gain                   gain_db          71.36429 dB     at least 66   met
ota        ff_passives_high    ota_gain_swing             gain_swing_db    63.61249 dB     at least 60   met
ota        vdda_low_vddd_high  ota_gain                   gain_db          71.85069 dB     at least 66   met
ota        vdda_low_vddd_high  ota_gain_swing             gain_swing_db    63.38102 dB     at least 60   met
ota        vdda_high_vddd_low  ota_gain                   gain_db          71.79289 dB     at least 66   met
ota        vdda_high_vddd_low  ota_gain_swing             gain_swing_db    60.1749 dB      at least 60   met
loop       ff_hot_low          stability_sinestep         sinestep_pm_deg  88.6739 deg     at least 60   met
loop       ff_hot_low          stability_amplitude        ampstage_pm_deg  74.5772 deg     at least 60   met
loop       ff_hot_low          stability_common_mode      cmfb_pm_deg      83.4864 deg     at least 45   met
loop       ff_cold_high        stability_sinestep         sinestep_pm_deg  85.52488 deg    at least 60   met
loop       ff_cold_high        stability_amplitude        ampstage_pm_deg  72.9351 deg     at least 60   met
loop       ff_cold_high        stability_common_mode      cmfb_pm_deg      82.19226 deg    at least 45   met
loop       ss_hot_high         stability_sinestep         sinestep_pm_deg  90.55019 deg    at least 60   met
loop       ss_hot_high         stability_amplitude        ampstage_pm_deg  74.2804 deg     at least 60   met
loop       ss_hot_high         stability_common_mode      cmfb_pm_deg      80.24377 deg    at least 45   met
loop       ss_passives_low     stability_sinestep         sinestep_pm_deg  98.10322 deg    at least 60   met
loop       ss_passives_low     stability_amplitude        ampstage_pm_deg  82.74518 deg    at least 60   met
loop       ss_passives_low     stability_common_mode      cmfb_pm_deg      84.66324 deg    at least 45   met
loop       ff_passives_high    stability_sinestep         sinestep_pm_deg  87.86051 deg    at least 60   met
loop       ff_passives_high    stability_amplitude        ampstage_pm_deg  73.1879 deg     at least 60   met
loop       ff_passives_high    stability_common_mode      cmfb_pm_deg      80.23061 deg    at least 45   met
loop       vdda_low_vddd_high  stability_sinestep         sinestep_pm_deg  96.5721 deg     at least 60   met
loop       vdda_low_vddd_high  stability_amplitude        ampstage_pm_deg  81.05484 deg    at least 60   met
loop       vdda_low_vddd_high  stability_common_mode      cmfb_pm_deg      81.84694 deg    at least 45   met
loop       vdda_high_vddd_low  stability_sinestep         sinestep_pm_deg  86.89743 deg    at least 60   met
loop       vdda_high_vddd_low  stability_amplitude        ampstage_pm_deg  73.3085 deg     at least 60   met
loop       vdda_high_vddd_low  stability_common_mode      cmfb_pm_deg      82.65281 deg    at least 45   met
clkgen     ff_hot_low          clock_gap                  gap_ns           7.85205 ns      at least 3    met
clkgen     ff_hot_low          clock_advance              advance_ns       11.007 ns       at least 1.5  met
clkgen     ff_cold_high        clock_gap                  gap_ns           4.77449 ns      at least 3    met
clkgen     ff_cold_high        clock_advance              advance_ns       7.6523 ns       at least 1.5  met
clkgen     ss_hot_high         clock_gap                  gap_ns           8.50058 ns      at least 3    met
clkgen     ss_hot_high         clock_advance              advance_ns       10.3106 ns      at least 1.5  met
clkgen     ss_passives_low     clock_gap                  gap_ns           8.00481 ns      at least 3    met
clkgen     ss_passives_low     clock_advance              advance_ns       12.6581 ns      at least 1.5  met
clkgen     ff_passives_high    clock_gap                  gap_ns           6.56144 ns      at least 3    met
clkgen     ff_passives_high    clock_advance              advance_ns       8.62219 ns      at least 1.5  met
clkgen     vdda_low_vddd_high  clock_gap                  gap_ns           8.00555 ns      at least 3    met
clkgen     vdda_low_vddd_high  clock_advance              advance_ns       12.6572 ns      at least 1.5  met
clkgen     vdda_high_vddd_low  clock_gap                  gap_ns           6.56102 ns      at least 3    met
clkgen     vdda_high_vddd_low  clock_advance              advance_ns       8.64339 ns      at least 1.5  met
bias       ff_hot_low          bias_startup               startup_us       1.007479 us     at most 5     met
bias       ff_hot_low          bias_entry_overshoot       over_vdda_v      0.06021215 V    at most 0.1   met
bias       ff_cold_high        bias_startup               startup_us       1.24666 us      at most 5     met
bias       ff_cold_high        bias_entry_overshoot       over_vdda_v      0.06152997 V    at most 0.1   met
bias       ss_hot_high         bias_startup               startup_us       1.397172 us     at most 5     met
bias       ss_hot_high         bias_entry_overshoot       over_vdda_v      0.05824686 V    at most 0.1   met
bias       ss_passives_low     bias_startup               startup_us       1.331999 us     at most 5     met
bias       ss_passives_low     bias_entry_overshoot       over_vdda_v      0.05088647 V    at most 0.1   met
bias       ff_passives_high    bias_startup               startup_us       1.399195 us     at most 5     met
bias       ff_passives_high    bias_entry_overshoot       over_vdda_v      0.05965569 V    at most 0.1   met
bias       vdda_low_vddd_high  bias_startup               startup_us       1.82271 us      at most 5     met
bias       vdda_low_vddd_high  bias_entry_overshoot       over_vdda_v      0.04499267 V    at most 0.1   met
bias       vdda_high_vddd_low  bias_startup               startup_us       0.978593 us     at most 5     met
bias       vdda_high_vddd_low  bias_entry_overshoot       over_vdda_v      0.06988257 V    at most 0.1   met
powerdown  ff_hot_low          powerdown_current          idda_na          9.95658 nA      at most 200   met
powerdown  ff_hot_low          powerdown_current_stretch  idda_na          9.95658 nA      at most 50    met (stretch)
powerdown  ff_cold_high        powerdown_current          idda_na          0.815263 nA     at most 200   met
powerdown  ff_cold_high        powerdown_current_stretch  idda_na          0.815263 nA     at most 50    met (stretch)
powerdown  ss_hot_high         powerdown_current          idda_na          1.88297 nA      at most 200   met
powerdown  ss_hot_high         powerdown_current_stretch  idda_na          1.88297 nA      at most 50    met (stretch)
powerdown  ss_passives_low     powerdown_current          idda_na          0.600764 nA     at most 200   met
powerdown  ss_passives_low     powerdown_current_stretch  idda_na          0.600764 nA     at most 50    met (stretch)
powerdown  ff_passives_high    powerdown_current          idda_na          12.6363 nA      at most 200   met
powerdown  ff_passives_high    powerdown_current_stretch  idda_na          12.6363 nA      at most 50    met (stretch)
powerdown  vdda_low_vddd_high  powerdown_current          idda_na          0.600763 nA     at most 200   met
powerdown  vdda_low_vddd_high  powerdown_current_stretch  idda_na          0.600763 nA     at most 50    met (stretch)
powerdown  vdda_high_vddd_low  powerdown_current          idda_na          12.6286 nA      at most 200   met
powerdown  vdda_high_vddd_low  powerdown_current_stretch  idda_na          12.6286 nA      at most 50    met (stretch)
=========  ==================  =========================  ===============  ==============  ============  =============
