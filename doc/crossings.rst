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
Date                  2026-12-23 21:52 UTC
Commit                71d3e24
Machine               vm, AMD EPYC, 8 cores, Linux 6.18.44-fc-v5701
Simulations at once   6
CPU time of all runs  54.0 min
====================  =============================================

The working tree was clean.

Each simulation ran one bench at one corner with one ngspice thread. The CPU time of a run is that of signoff and its ngspice process.

===============================  =======  ========
Run                              CPU (s)  Wall (s)
===============================  =======  ========
sinestep at ff_hot_low           178      178
sinestep at ff_cold_high         217      217
sinestep at ss_hot_high          176      176
sinestep at ss_passives_low      199      200
sinestep at ff_passives_high     192      192
sinestep at vdda_low_vddd_high   216      216
sinestep at vdda_high_vddd_low   201      201
ampstage at ff_hot_low           95       95
ampstage at ff_cold_high         121      121
ampstage at ss_hot_high          101      101
ampstage at ss_passives_low      106      106
ampstage at ff_passives_high     99       99
ampstage at vdda_low_vddd_high   97       97
ampstage at vdda_high_vddd_low   84       84
ota at ff_hot_low                6        6
ota at ff_cold_high              7        7
ota at ss_hot_high               7        7
ota at ss_passives_low           8        8
ota at ff_passives_high          7        7
ota at vdda_low_vddd_high        8        8
ota at vdda_high_vddd_low        8        8
loop at ff_hot_low               4        4
loop at ff_cold_high             5        5
loop at ss_hot_high              4        4
loop at ss_passives_low          7        7
loop at ff_passives_high         5        4
loop at vdda_low_vddd_high       6        6
loop at vdda_high_vddd_low       4        4
clkgen at ff_hot_low             26       26
clkgen at ff_cold_high           27       27
clkgen at ss_hot_high            26       25
clkgen at ss_passives_low        29       29
clkgen at ff_passives_high       27       27
clkgen at vdda_low_vddd_high     31       31
clkgen at vdda_high_vddd_low     27       27
bias at ff_hot_low               10       10
bias at ff_cold_high             10       10
bias at ss_hot_high              11       10
bias at ss_passives_low          12       12
bias at ff_passives_high         11       11
bias at vdda_low_vddd_high       13       13
bias at vdda_high_vddd_low       13       12
powerdown at ff_hot_low          110      109
powerdown at ff_cold_high        127      127
powerdown at ss_hot_high         110      110
powerdown at ss_passives_low     114      114
powerdown at ff_passives_high    121      120
powerdown at vdda_low_vddd_high  119      119
powerdown at vdda_high_vddd_low  95       94
===============================  =======  ========

Results
=======

The table gives, for each bench and case, every row of the specification and of the project that the bench is judged by, with its figure and verdict. Rows of mismatch samples are not run here.

=========  ==================  =========================  ===============  ==============  ============  =============
Bench      Case                Row                        Figure           Value           Limit         Verdict
=========  ==================  =========================  ===============  ==============  ============  =============
sinestep   ff_hot_low          sine_levels                level_error_pct  0.0918 % of FS  at most 0.5   met
sinestep   ff_cold_high        sine_levels                level_error_pct  0.0944 % of FS  at most 0.5   met
sinestep   ss_hot_high         sine_levels                level_error_pct  0.0961 % of FS  at most 0.5   met
sinestep   ss_passives_low     sine_levels                level_error_pct  0.1691 % of FS  at most 0.5   met
sinestep   ff_passives_high    sine_levels                level_error_pct  0.096 % of FS   at most 0.5   met
sinestep   vdda_low_vddd_high  sine_levels                level_error_pct  0.1017 % of FS  at most 0.5   met
sinestep   vdda_high_vddd_low  sine_levels                level_error_pct  0.0937 % of FS  at most 0.5   met
ampstage   ff_hot_low          amplitude_codes            gain_error_pct   0.280599 %      at most 1     met
ampstage   ff_cold_high        amplitude_codes            gain_error_pct   0.126824 %      at most 1     met
ampstage   ss_hot_high         amplitude_codes            gain_error_pct   0.115199 %      at most 1     met
ampstage   ss_passives_low     amplitude_codes            gain_error_pct   0.122197 %      at most 1     met
ampstage   ff_passives_high    amplitude_codes            gain_error_pct   0.130698 %      at most 1     met
ampstage   vdda_low_vddd_high  amplitude_codes            gain_error_pct   0.163026 %      at most 1     met
ampstage   vdda_high_vddd_low  amplitude_codes            gain_error_pct   0.133872 %      at most 1     met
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
loop       ff_hot_low          stability_amplitude        ampstage_pm_deg  74.631 deg      at least 60   met
loop       ff_hot_low          stability_common_mode      cmfb_pm_deg      83.50505 deg    at least 45   met
loop       ff_cold_high        stability_sinestep         sinestep_pm_deg  85.52488 deg    at least 60   met
loop       ff_cold_high        stability_amplitude        ampstage_pm_deg  72.768 deg      at least 60   met
loop       ff_cold_high        stability_common_mode      cmfb_pm_deg      82.14234 deg    at least 45   met
loop       ss_hot_high         stability_sinestep         sinestep_pm_deg  90.55019 deg    at least 60   met
loop       ss_hot_high         stability_amplitude        ampstage_pm_deg  74.2386 deg     at least 60   met
loop       ss_hot_high         stability_common_mode      cmfb_pm_deg      80.22852 deg    at least 45   met
loop       ss_passives_low     stability_sinestep         sinestep_pm_deg  98.10322 deg    at least 60   met
loop       ss_passives_low     stability_amplitude        ampstage_pm_deg  81.96613 deg    at least 60   met
loop       ss_passives_low     stability_common_mode      cmfb_pm_deg      84.06895 deg    at least 45   met
loop       ff_passives_high    stability_sinestep         sinestep_pm_deg  87.86051 deg    at least 60   met
loop       ff_passives_high    stability_amplitude        ampstage_pm_deg  73.3084 deg     at least 60   met
loop       ff_passives_high    stability_common_mode      cmfb_pm_deg      80.27474 deg    at least 45   met
loop       vdda_low_vddd_high  stability_sinestep         sinestep_pm_deg  96.5721 deg     at least 60   met
loop       vdda_low_vddd_high  stability_amplitude        ampstage_pm_deg  79.7534 deg     at least 60   met
loop       vdda_low_vddd_high  stability_common_mode      cmfb_pm_deg      81.35622 deg    at least 45   met
loop       vdda_high_vddd_low  stability_sinestep         sinestep_pm_deg  86.89743 deg    at least 60   met
loop       vdda_high_vddd_low  stability_amplitude        ampstage_pm_deg  73.4666 deg     at least 60   met
loop       vdda_high_vddd_low  stability_common_mode      cmfb_pm_deg      82.70561 deg    at least 45   met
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
powerdown  ff_hot_low          powerdown_current          idda_na          9.91015 nA      at most 200   met
powerdown  ff_hot_low          powerdown_current_stretch  idda_na          9.91015 nA      at most 50    met (stretch)
powerdown  ff_cold_high        powerdown_current          idda_na          0.815464 nA     at most 200   met
powerdown  ff_cold_high        powerdown_current_stretch  idda_na          0.815464 nA     at most 50    met (stretch)
powerdown  ss_hot_high         powerdown_current          idda_na          1.80397 nA      at most 200   met
powerdown  ss_hot_high         powerdown_current_stretch  idda_na          1.80397 nA      at most 50    met (stretch)
powerdown  ss_passives_low     powerdown_current          idda_na          0.601562 nA     at most 200   met
powerdown  ss_passives_low     powerdown_current_stretch  idda_na          0.601562 nA     at most 50    met (stretch)
powerdown  ff_passives_high    powerdown_current          idda_na          12.6055 nA      at most 200   met
powerdown  ff_passives_high    powerdown_current_stretch  idda_na          12.6055 nA      at most 50    met (stretch)
powerdown  vdda_low_vddd_high  powerdown_current          idda_na          0.601353 nA     at most 200   met
powerdown  vdda_low_vddd_high  powerdown_current_stretch  idda_na          0.601353 nA     at most 50    met (stretch)
powerdown  vdda_high_vddd_low  powerdown_current          idda_na          12.5513 nA      at most 200   met
powerdown  vdda_high_vddd_low  powerdown_current_stretch  idda_na          12.5513 nA      at most 50    met (stretch)
=========  ==================  =========================  ===============  ==============  ============  =============
