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
Date                  2026-12-24 01:45 UTC
Commit                938c493
Machine               vm, AMD EPYC, 8 cores, Linux 6.18.44-fc-v5701
Simulations at once   5
CPU time of all runs  71.4 min
====================  =============================================

The working tree had changes to ``doc/crossings.rst``, ``doc/design_review.rst``, ``doc/failures.rst``, ``signoff/pending`` against that commit (digest 193f9b97007d of git diff).

Each simulation ran one bench at one corner with one ngspice thread. The CPU time of a run is that of signoff and its ngspice process.

===============================  =======  ========
Run                              CPU (s)  Wall (s)
===============================  =======  ========
sinestep at ff_hot_low           212      213
sinestep at ff_cold_high         314      315
sinestep at ss_hot_high          244      245
sinestep at ss_passives_low      230      231
sinestep at ff_passives_high     259      260
sinestep at vdda_low_vddd_high   296      297
sinestep at vdda_high_vddd_low   224      224
ampstage at ff_hot_low           114      114
ampstage at ff_cold_high         134      135
ampstage at ss_hot_high          118      118
ampstage at ss_passives_low      123      124
ampstage at ff_passives_high     123      123
ampstage at vdda_low_vddd_high   116      117
ampstage at vdda_high_vddd_low   104      105
ota at ff_hot_low                7        7
ota at ff_cold_high              8        7
ota at ss_hot_high               7        7
ota at ss_passives_low           8        8
ota at ff_passives_high          7        7
ota at vdda_low_vddd_high        8        8
ota at vdda_high_vddd_low        7        7
ota2 at ff_hot_low               9        9
ota2 at ff_cold_high             16       16
ota2 at ss_hot_high              11       10
ota2 at ss_passives_low          6        6
ota2 at ff_passives_high         12       12
ota2 at vdda_low_vddd_high       15       15
ota2 at vdda_high_vddd_low       12       12
loop at ff_hot_low               7        7
loop at ff_cold_high             7        7
loop at ss_hot_high              8        8
loop at ss_passives_low          15       15
loop at ff_passives_high         6        6
loop at vdda_low_vddd_high       15       15
loop at vdda_high_vddd_low       6        6
clkgen at ff_hot_low             23       23
clkgen at ff_cold_high           27       27
clkgen at ss_hot_high            24       24
clkgen at ss_passives_low        25       25
clkgen at ff_passives_high       26       26
clkgen at vdda_low_vddd_high     24       24
clkgen at vdda_high_vddd_low     25       25
bias at ff_hot_low               10       10
bias at ff_cold_high             10       10
bias at ss_hot_high              10       10
bias at ss_passives_low          10       10
bias at ff_passives_high         10       10
bias at vdda_low_vddd_high       10       10
bias at vdda_high_vddd_low       10       10
powerdown at ff_hot_low          143      143
powerdown at ff_cold_high        262      262
powerdown at ss_hot_high         146      147
powerdown at ss_passives_low     166      166
powerdown at ff_passives_high    174      175
powerdown at vdda_low_vddd_high  174      174
powerdown at vdda_high_vddd_low  168      167
===============================  =======  ========

Results
=======

The table gives, for each bench and case, every row of the specification and of the project that the bench is judged by, with its figure and verdict. Rows of mismatch samples are not run here.

=========  ==================  =========================  ==================  ==============  ============  =============
Bench      Case                Row                        Figure              Value           Limit         Verdict
=========  ==================  =========================  ==================  ==============  ============  =============
sinestep   ff_hot_low          sine_levels                level_error_pct     0.0919 % of FS  at most 0.5   met
sinestep   ff_cold_high        sine_levels                level_error_pct     0.0942 % of FS  at most 0.5   met
sinestep   ss_hot_high         sine_levels                level_error_pct     0.0963 % of FS  at most 0.5   met
sinestep   ss_passives_low     sine_levels                level_error_pct     0.173 % of FS   at most 0.5   met
sinestep   ff_passives_high    sine_levels                level_error_pct     0.0962 % of FS  at most 0.5   met
sinestep   vdda_low_vddd_high  sine_levels                level_error_pct     0.1292 % of FS  at most 0.5   met
sinestep   vdda_high_vddd_low  sine_levels                level_error_pct     0.0939 % of FS  at most 0.5   met
ampstage   ff_hot_low          amplitude_codes            gain_error_pct      0.132438 %      at most 1     met
ampstage   ff_cold_high        amplitude_codes            gain_error_pct      0.0810701 %     at most 1     met
ampstage   ss_hot_high         amplitude_codes            gain_error_pct      0.0351201 %     at most 1     met
ampstage   ss_passives_low     amplitude_codes            gain_error_pct      0.092302 %      at most 1     met
ampstage   ff_passives_high    amplitude_codes            gain_error_pct      0.0541978 %     at most 1     met
ampstage   vdda_low_vddd_high  amplitude_codes            gain_error_pct      0.0249651 %     at most 1     met
ampstage   vdda_high_vddd_low  amplitude_codes            gain_error_pct      0.0767242 %     at most 1     met
ota        ff_hot_low          ota_gain                   gain_db             71.1583 dB      at least 66   met
ota        ff_hot_low          ota_gain_swing             gain_swing_db       39.62785 dB     at least 60   missed
ota        ff_cold_high        ota_gain                   gain_db             71.3816 dB      at least 66   met
ota        ff_cold_high        ota_gain_swing             gain_swing_db       68.10682 dB     at least 60   met
ota        ss_hot_high         ota_gain                   gain_db             72.80138 dB     at least 66   met
ota        ss_hot_high         ota_gain_swing             gain_swing_db       61.83404 dB     at least 60   met
ota        ss_passives_low     ota_gain                   gain_db             72.47358 dB     at least 66   met
ota        ss_passives_low     ota_gain_swing             gain_swing_db       60.93131 dB     at least 60   met
ota        ff_passives_high    ota_gain                   gain_db             71.36429 dB     at least 66   met
ota        ff_passives_high    ota_gain_swing             gain_swing_db       63.61249 dB     at least 60   met
ota        vdda_low_vddd_high  ota_gain                   gain_db             71.85069 dB     at least 66   met
ota        vdda_low_vddd_high  ota_gain_swing             gain_swing_db       63.38102 dB     at least 60   met
ota        vdda_high_vddd_low  ota_gain                   gain_db             71.79289 dB     at least 66   met
ota        vdda_high_vddd_low  ota_gain_swing             gain_swing_db       60.1749 dB      at least 60   met
ota2       ff_hot_low          ota2_gain                  ota2_gain_db        69.00741 dB     at least 66   met
ota2       ff_hot_low          ota2_gain_swing            ota2_gain_swing_db  63.84549 dB     at least 60   met
ota2       ff_cold_high        ota2_gain                  ota2_gain_db        75.37673 dB     at least 66   met
ota2       ff_cold_high        ota2_gain_swing            ota2_gain_swing_db  73.44715 dB     at least 60   met
ota2       ss_hot_high         ota2_gain                  ota2_gain_db        74.25756 dB     at least 66   met
ota2       ss_hot_high         ota2_gain_swing            ota2_gain_swing_db  71.62077 dB     at least 60   met
ota2       ss_passives_low     ota2_gain                  ota2_gain_db        74.93952 dB     at least 66   met
ota2       ss_passives_low     ota2_gain_swing            ota2_gain_swing_db  71.54268 dB     at least 60   met
ota2       ff_passives_high    ota2_gain                  ota2_gain_db        73.25271 dB     at least 66   met
ota2       ff_passives_high    ota2_gain_swing            ota2_gain_swing_db  70.64955 dB     at least 60   met
ota2       vdda_low_vddd_high  ota2_gain                  ota2_gain_db        74.53389 dB     at least 66   met
ota2       vdda_low_vddd_high  ota2_gain_swing            ota2_gain_swing_db  71.45955 dB     at least 60   met
ota2       vdda_high_vddd_low  ota2_gain                  ota2_gain_db        71.99723 dB     at least 66   met
ota2       vdda_high_vddd_low  ota2_gain_swing            ota2_gain_swing_db  69.12072 dB     at least 60   met
loop       ff_hot_low          stability_sinestep         sinestep_pm_deg     88.6739 deg     at least 60   met
loop       ff_hot_low          stability_amplitude        ampstage_pm_deg     81.35339 deg    at least 60   met
loop       ff_hot_low          stability_common_mode      cmfb_pm_deg         54.1278 deg     at least 45   met
loop       ff_cold_high        stability_sinestep         sinestep_pm_deg     85.52488 deg    at least 60   met
loop       ff_cold_high        stability_amplitude        ampstage_pm_deg     78.7803 deg     at least 60   met
loop       ff_cold_high        stability_common_mode      cmfb_pm_deg         56.7743 deg     at least 45   met
loop       ss_hot_high         stability_sinestep         sinestep_pm_deg     90.55019 deg    at least 60   met
loop       ss_hot_high         stability_amplitude        ampstage_pm_deg     82.23388 deg    at least 60   met
loop       ss_hot_high         stability_common_mode      cmfb_pm_deg         57.9988 deg     at least 45   met
loop       ss_passives_low     stability_sinestep         sinestep_pm_deg     98.10332 deg    at least 60   met
loop       ss_passives_low     stability_amplitude        ampstage_pm_deg     79.8123 deg     at least 60   met
loop       ss_passives_low     stability_common_mode      cmfb_pm_deg         51.6546 deg     at least 45   met
loop       ff_passives_high    stability_sinestep         sinestep_pm_deg     87.86051 deg    at least 60   met
loop       ff_passives_high    stability_amplitude        ampstage_pm_deg     81.31725 deg    at least 60   met
loop       ff_passives_high    stability_common_mode      cmfb_pm_deg         61.9617 deg     at least 45   met
loop       vdda_low_vddd_high  stability_sinestep         sinestep_pm_deg     96.5721 deg     at least 60   met
loop       vdda_low_vddd_high  stability_amplitude        ampstage_pm_deg     84.01927 deg    at least 60   met
loop       vdda_low_vddd_high  stability_common_mode      cmfb_pm_deg         59.0475 deg     at least 45   met
loop       vdda_high_vddd_low  stability_sinestep         sinestep_pm_deg     86.89743 deg    at least 60   met
loop       vdda_high_vddd_low  stability_amplitude        ampstage_pm_deg     79.1819 deg     at least 60   met
loop       vdda_high_vddd_low  stability_common_mode      cmfb_pm_deg         54.7046 deg     at least 45   met
clkgen     ff_hot_low          clock_gap                  gap_ns              7.85205 ns      at least 3    met
clkgen     ff_hot_low          clock_advance              advance_ns          11.007 ns       at least 1.5  met
clkgen     ff_cold_high        clock_gap                  gap_ns              4.77449 ns      at least 3    met
clkgen     ff_cold_high        clock_advance              advance_ns          7.6523 ns       at least 1.5  met
clkgen     ss_hot_high         clock_gap                  gap_ns              8.50058 ns      at least 3    met
clkgen     ss_hot_high         clock_advance              advance_ns          10.3106 ns      at least 1.5  met
clkgen     ss_passives_low     clock_gap                  gap_ns              8.00481 ns      at least 3    met
clkgen     ss_passives_low     clock_advance              advance_ns          12.6581 ns      at least 1.5  met
clkgen     ff_passives_high    clock_gap                  gap_ns              6.56144 ns      at least 3    met
clkgen     ff_passives_high    clock_advance              advance_ns          8.62219 ns      at least 1.5  met
clkgen     vdda_low_vddd_high  clock_gap                  gap_ns              8.00555 ns      at least 3    met
clkgen     vdda_low_vddd_high  clock_advance              advance_ns          12.6572 ns      at least 1.5  met
clkgen     vdda_high_vddd_low  clock_gap                  gap_ns              6.56102 ns      at least 3    met
clkgen     vdda_high_vddd_low  clock_advance              advance_ns          8.64339 ns      at least 1.5  met
bias       ff_hot_low          bias_startup               startup_us          1.007509 us     at most 5     met
bias       ff_hot_low          bias_entry_overshoot       over_vdda_v         0.06021001 V    at most 0.1   met
bias       ff_cold_high        bias_startup               startup_us          1.246604 us     at most 5     met
bias       ff_cold_high        bias_entry_overshoot       over_vdda_v         0.06152037 V    at most 0.1   met
bias       ss_hot_high         bias_startup               startup_us          1.397182 us     at most 5     met
bias       ss_hot_high         bias_entry_overshoot       over_vdda_v         0.05850155 V    at most 0.1   met
bias       ss_passives_low     bias_startup               startup_us          1.331985 us     at most 5     met
bias       ss_passives_low     bias_entry_overshoot       over_vdda_v         0.05097564 V    at most 0.1   met
bias       ff_passives_high    bias_startup               startup_us          1.399311 us     at most 5     met
bias       ff_passives_high    bias_entry_overshoot       over_vdda_v         0.0596596 V     at most 0.1   met
bias       vdda_low_vddd_high  bias_startup               startup_us          1.822862 us     at most 5     met
bias       vdda_low_vddd_high  bias_entry_overshoot       over_vdda_v         0.04411314 V    at most 0.1   met
bias       vdda_high_vddd_low  bias_startup               startup_us          0.978585 us     at most 5     met
bias       vdda_high_vddd_low  bias_entry_overshoot       over_vdda_v         0.06998067 V    at most 0.1   met
powerdown  ff_hot_low          powerdown_current          idda_na             10.0876 nA      at most 200   met
powerdown  ff_hot_low          powerdown_current_stretch  idda_na             10.0876 nA      at most 50    met (stretch)
powerdown  ff_cold_high        powerdown_current          idda_na             0.917251 nA     at most 200   met
powerdown  ff_cold_high        powerdown_current_stretch  idda_na             0.917251 nA     at most 50    met (stretch)
powerdown  ss_hot_high         powerdown_current          idda_na             2.02876 nA      at most 200   met
powerdown  ss_hot_high         powerdown_current_stretch  idda_na             2.02876 nA      at most 50    met (stretch)
powerdown  ss_passives_low     powerdown_current          idda_na             0.688937 nA     at most 200   met
powerdown  ss_passives_low     powerdown_current_stretch  idda_na             0.688937 nA     at most 50    met (stretch)
powerdown  ff_passives_high    powerdown_current          idda_na             12.7782 nA      at most 200   met
powerdown  ff_passives_high    powerdown_current_stretch  idda_na             12.7782 nA      at most 50    met (stretch)
powerdown  vdda_low_vddd_high  powerdown_current          idda_na             0.688934 nA     at most 200   met
powerdown  vdda_low_vddd_high  powerdown_current_stretch  idda_na             0.688934 nA     at most 50    met (stretch)
powerdown  vdda_high_vddd_low  powerdown_current          idda_na             12.7783 nA      at most 200   met
powerdown  vdda_high_vddd_low  powerdown_current_stretch  idda_na             12.7783 nA      at most 50    met (stretch)
=========  ==================  =========================  ==================  ==============  ============  =============
