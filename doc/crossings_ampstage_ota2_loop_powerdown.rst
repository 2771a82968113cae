.. This file is written by scripts/crossings.py (python3 scripts/crossings.py crossings --bench ampstage --bench ota2 --bench loop --bench powerdown). Edit the script, not this file.

=======================
Daysine range crossings
=======================

The benches ampstage, ota2, loop and powerdown ran once each, outside CI, at the crossings of the specification's supply, temperature and process ranges that its corners do not cover.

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

====================  ==========================================
Item                  Value
====================  ==========================================
Date                  2026-12-25 06:23 UTC
Commit                0dd20db
Machine               vm, AMD EPYC, 8 cores, Linux 7.3.0-fc-v793
Simulations at once   5
CPU time of all runs  35.3 min
====================  ==========================================

The working tree was clean.

Each simulation ran one bench at one corner with one ngspice thread. The CPU time of a run is that of signoff and its ngspice process.

===============================  =======  ========
Run                              CPU (s)  Wall (s)
===============================  =======  ========
ampstage at ff_hot_low           137      138
ampstage at ff_cold_high         183      183
ampstage at ss_hot_high          150      150
ampstage at ss_passives_low      143      144
ampstage at ff_passives_high     128      128
ampstage at vdda_low_vddd_high   130      131
ampstage at vdda_high_vddd_low   111      111
ota2 at ff_hot_low               11       11
ota2 at ff_cold_high             17       16
ota2 at ss_hot_high              13       13
ota2 at ss_passives_low          17       17
ota2 at ff_passives_high         12       11
ota2 at vdda_low_vddd_high       15       14
ota2 at vdda_high_vddd_low       9        9
loop at ff_hot_low               10       10
loop at ff_cold_high             12       12
loop at ss_hot_high              8        7
loop at ss_passives_low          20       19
loop at ff_passives_high         9        9
loop at vdda_low_vddd_high       31       31
loop at vdda_high_vddd_low       10       10
powerdown at ff_hot_low          131      131
powerdown at ff_cold_high        158      160
powerdown at ss_hot_high         129      132
powerdown at ss_passives_low     134      137
powerdown at ff_passives_high    140      143
powerdown at vdda_low_vddd_high  133      136
powerdown at vdda_high_vddd_low  115      115
===============================  =======  ========

Results
=======

The table gives, for each bench and case, every row of the specification and of the project that the bench is judged by, with its figure and verdict. Rows of mismatch samples are not run here.

=========  ==================  =========================  ==================  ============  ===========  =============
Bench      Case                Row                        Figure              Value         Limit        Verdict
=========  ==================  =========================  ==================  ============  ===========  =============
ampstage   ff_hot_low          amplitude_codes            gain_error_pct      0.17417 %     at most 1    met
ampstage   ff_cold_high        amplitude_codes            gain_error_pct      0.091924 %    at most 1    met
ampstage   ss_hot_high         amplitude_codes            gain_error_pct      0.041074 %    at most 1    met
ampstage   ss_passives_low     amplitude_codes            gain_error_pct      0.11684 %     at most 1    met
ampstage   ff_passives_high    amplitude_codes            gain_error_pct      0.061672 %    at most 1    met
ampstage   vdda_low_vddd_high  amplitude_codes            gain_error_pct      0.0376096 %   at most 1    met
ampstage   vdda_high_vddd_low  amplitude_codes            gain_error_pct      0.117393 %    at most 1    met
ota2       ff_hot_low          ota2_gain                  ota2_gain_db        69.01621 dB   at least 66  met
ota2       ff_hot_low          ota2_gain_swing            ota2_gain_swing_db  63.86728 dB   at least 60  met
ota2       ff_cold_high        ota2_gain                  ota2_gain_db        75.37657 dB   at least 66  met
ota2       ff_cold_high        ota2_gain_swing            ota2_gain_swing_db  73.45533 dB   at least 60  met
ota2       ss_hot_high         ota2_gain                  ota2_gain_db        74.25773 dB   at least 66  met
ota2       ss_hot_high         ota2_gain_swing            ota2_gain_swing_db  71.62047 dB   at least 60  met
ota2       ss_passives_low     ota2_gain                  ota2_gain_db        74.93973 dB   at least 66  met
ota2       ss_passives_low     ota2_gain_swing            ota2_gain_swing_db  71.54851 dB   at least 60  met
ota2       ff_passives_high    ota2_gain                  ota2_gain_db        73.25399 dB   at least 66  met
ota2       ff_passives_high    ota2_gain_swing            ota2_gain_swing_db  70.66063 dB   at least 60  met
ota2       vdda_low_vddd_high  ota2_gain                  ota2_gain_db        74.5331 dB    at least 66  met
ota2       vdda_low_vddd_high  ota2_gain_swing            ota2_gain_swing_db  71.4672 dB    at least 60  met
ota2       vdda_high_vddd_low  ota2_gain                  ota2_gain_db        71.99545 dB   at least 66  met
ota2       vdda_high_vddd_low  ota2_gain_swing            ota2_gain_swing_db  69.128 dB     at least 60  met
loop       ff_hot_low          stability_sinestep         sinestep_pm_deg     88.67389 deg  at least 60  met
loop       ff_hot_low          stability_amplitude        ampstage_pm_deg     81.29633 deg  at least 60  met
loop       ff_hot_low          stability_common_mode      cmfb_pm_deg         55.6616 deg   at least 45  met
loop       ff_cold_high        stability_sinestep         sinestep_pm_deg     85.52488 deg  at least 60  met
loop       ff_cold_high        stability_amplitude        ampstage_pm_deg     78.6076 deg   at least 60  met
loop       ff_cold_high        stability_common_mode      cmfb_pm_deg         58.4792 deg   at least 45  met
loop       ss_hot_high         stability_sinestep         sinestep_pm_deg     90.55018 deg  at least 60  met
loop       ss_hot_high         stability_amplitude        ampstage_pm_deg     82.23429 deg  at least 60  met
loop       ss_hot_high         stability_common_mode      cmfb_pm_deg         62.0191 deg   at least 45  met
loop       ss_passives_low     stability_sinestep         sinestep_pm_deg     98.10319 deg  at least 60  met
loop       ss_passives_low     stability_amplitude        ampstage_pm_deg     79.7256 deg   at least 60  met
loop       ss_passives_low     stability_common_mode      cmfb_pm_deg         53.2645 deg   at least 45  met
loop       ff_passives_high    stability_sinestep         sinestep_pm_deg     87.86051 deg  at least 60  met
loop       ff_passives_high    stability_amplitude        ampstage_pm_deg     81.3311 deg   at least 60  met
loop       ff_passives_high    stability_common_mode      cmfb_pm_deg         66.7425 deg   at least 45  met
loop       vdda_low_vddd_high  stability_sinestep         sinestep_pm_deg     96.57207 deg  at least 60  met
loop       vdda_low_vddd_high  stability_amplitude        ampstage_pm_deg     83.86312 deg  at least 60  met
loop       vdda_low_vddd_high  stability_common_mode      cmfb_pm_deg         63.1782 deg   at least 45  met
loop       vdda_high_vddd_low  stability_sinestep         sinestep_pm_deg     86.89742 deg  at least 60  met
loop       vdda_high_vddd_low  stability_amplitude        ampstage_pm_deg     79.1132 deg   at least 60  met
loop       vdda_high_vddd_low  stability_common_mode      cmfb_pm_deg         56.2147 deg   at least 45  met
powerdown  ff_hot_low          powerdown_current          idda_na             10.1302 nA    at most 200  met
powerdown  ff_hot_low          powerdown_current_stretch  idda_na             10.1302 nA    at most 50   met (stretch)
powerdown  ff_cold_high        powerdown_current          idda_na             0.924919 nA   at most 200  met
powerdown  ff_cold_high        powerdown_current_stretch  idda_na             0.924919 nA   at most 50   met (stretch)
powerdown  ss_hot_high         powerdown_current          idda_na             2.03394 nA    at most 200  met
powerdown  ss_hot_high         powerdown_current_stretch  idda_na             2.03394 nA    at most 50   met (stretch)
powerdown  ss_passives_low     powerdown_current          idda_na             0.691955 nA   at most 200  met
powerdown  ss_passives_low     powerdown_current_stretch  idda_na             0.691955 nA   at most 50   met (stretch)
powerdown  ff_passives_high    powerdown_current          idda_na             12.8393 nA    at most 200  met
powerdown  ff_passives_high    powerdown_current_stretch  idda_na             12.8393 nA    at most 50   met (stretch)
powerdown  vdda_low_vddd_high  powerdown_current          idda_na             0.69286 nA    at most 200  met
powerdown  vdda_low_vddd_high  powerdown_current_stretch  idda_na             0.69286 nA    at most 50   met (stretch)
powerdown  vdda_high_vddd_low  powerdown_current          idda_na             12.7862 nA    at most 200  met
powerdown  vdda_high_vddd_low  powerdown_current_stretch  idda_na             12.7862 nA    at most 50   met (stretch)
=========  ==================  =========================  ==================  ============  ===========  =============
