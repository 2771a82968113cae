.. This file is written by scripts/crossings.py (python3 scripts/crossings.py crossings --bench ota --bench loop). Edit the script, not this file.

=======================
Daysine range crossings
=======================

The benches ota and loop ran once each, outside CI, at the crossings of the specification's supply, temperature and process ranges that its corners do not cover.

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
Date                  2026-12-23 21:44 UTC
Commit                66d67b4
Machine               vm, AMD EPYC, 8 cores, Linux 6.18.44-fc-v5701
Simulations at once   2
CPU time of all runs  2.8 min
====================  =============================================

The working tree was clean.

Each simulation ran one bench at one corner with one ngspice thread. The CPU time of a run is that of signoff and its ngspice process.

==========================  =======  ========
Run                         CPU (s)  Wall (s)
==========================  =======  ========
ota at ff_hot_low           11       11
ota at ff_cold_high         14       14
ota at ss_hot_high          11       11
ota at ss_passives_low      23       22
ota at ff_passives_high     11       10
ota at vdda_low_vddd_high   16       16
ota at vdda_high_vddd_low   11       11
loop at ff_hot_low          7        7
loop at ff_cold_high        9        9
loop at ss_hot_high         9        9
loop at ss_passives_low     13       13
loop at ff_passives_high    7        7
loop at vdda_low_vddd_high  17       17
loop at vdda_high_vddd_low  7        6
==========================  =======  ========

Results
=======

The table gives, for each bench and case, every row of the specification and of the project that the bench is judged by, with its figure and verdict. Rows of mismatch samples are not run here.

=====  ==================  =====================  ==================  ============  ===========  =======
Bench  Case                Row                    Figure              Value         Limit        Verdict
=====  ==================  =====================  ==================  ============  ===========  =======
ota    ff_hot_low          ota_gain               gain_db             71.1581 dB    at least 66  met
ota    ff_hot_low          ota_gain_swing         gain_swing_db       39.62407 dB   at least 60  missed
ota    ff_hot_low          ota2_gain              ota2_gain_db        73.70749 dB   at least 66  met
ota    ff_hot_low          ota2_gain_swing        ota2_gain_swing_db  68.5418 dB    at least 60  met
ota    ff_cold_high        ota_gain               gain_db             71.38137 dB   at least 66  met
ota    ff_cold_high        ota_gain_swing         gain_swing_db       68.10382 dB   at least 60  met
ota    ff_cold_high        ota2_gain              ota2_gain_db        76.60102 dB   at least 66  met
ota    ff_cold_high        ota2_gain_swing        ota2_gain_swing_db  74.68093 dB   at least 60  met
ota    ss_hot_high         ota_gain               gain_db             72.80161 dB   at least 66  met
ota    ss_hot_high         ota_gain_swing         gain_swing_db       61.84121 dB   at least 60  met
ota    ss_hot_high         ota2_gain              ota2_gain_db        75.26916 dB   at least 66  met
ota    ss_hot_high         ota2_gain_swing        ota2_gain_swing_db  72.64672 dB   at least 60  met
ota    ff_passives_high    ota_gain               gain_db             71.36436 dB   at least 66  met
ota    ff_passives_high    ota_gain_swing         gain_swing_db       63.61267 dB   at least 60  met
ota    ff_passives_high    ota2_gain              ota2_gain_db        75.1002 dB    at least 66  met
ota    ff_passives_high    ota2_gain_swing        ota2_gain_swing_db  72.49931 dB   at least 60  met
ota    vdda_low_vddd_high  ota_gain               gain_db             71.85037 dB   at least 66  met
ota    vdda_low_vddd_high  ota_gain_swing         gain_swing_db       63.37649 dB   at least 60  met
ota    vdda_low_vddd_high  ota2_gain              ota2_gain_db        75.51988 dB   at least 66  met
ota    vdda_low_vddd_high  ota2_gain_swing        ota2_gain_swing_db  72.49074 dB   at least 60  met
ota    vdda_high_vddd_low  ota_gain               gain_db             71.79307 dB   at least 66  met
ota    vdda_high_vddd_low  ota_gain_swing         gain_swing_db       60.17924 dB   at least 60  met
ota    vdda_high_vddd_low  ota2_gain              ota2_gain_db        74.20159 dB   at least 66  met
ota    vdda_high_vddd_low  ota2_gain_swing        ota2_gain_swing_db  71.32762 dB   at least 60  met
loop   ff_hot_low          stability_sinestep     sinestep_pm_deg     88.6739 deg   at least 60  met
loop   ff_hot_low          stability_amplitude    ampstage_pm_deg     70.2288 deg   at least 60  met
loop   ff_hot_low          stability_common_mode  cmfb_pm_deg         49.0319 deg   at least 45  met
loop   ff_cold_high        stability_sinestep     sinestep_pm_deg     85.52488 deg  at least 60  met
loop   ff_cold_high        stability_amplitude    ampstage_pm_deg     68.4579 deg   at least 60  met
loop   ff_cold_high        stability_common_mode  cmfb_pm_deg         52.2047 deg   at least 45  met
loop   ss_hot_high         stability_sinestep     sinestep_pm_deg     90.55019 deg  at least 60  met
loop   ss_hot_high         stability_amplitude    ampstage_pm_deg     73.9396 deg   at least 60  met
loop   ss_hot_high         stability_common_mode  cmfb_pm_deg         52.6664 deg   at least 45  met
loop   ss_passives_low     stability_sinestep     sinestep_pm_deg     98.10322 deg  at least 60  met
loop   ss_passives_low     stability_amplitude    ampstage_pm_deg     67.315 deg    at least 60  met
loop   ss_passives_low     stability_common_mode  cmfb_pm_deg         0 deg         at least 45  missed
loop   ff_passives_high    stability_sinestep     sinestep_pm_deg     87.86051 deg  at least 60  met
loop   ff_passives_high    stability_amplitude    ampstage_pm_deg     75.4589 deg   at least 60  met
loop   ff_passives_high    stability_common_mode  cmfb_pm_deg         56.6678 deg   at least 45  met
loop   vdda_low_vddd_high  stability_sinestep     sinestep_pm_deg     96.5721 deg   at least 60  met
loop   vdda_low_vddd_high  stability_amplitude    ampstage_pm_deg     71.2668 deg   at least 60  met
loop   vdda_low_vddd_high  stability_common_mode  cmfb_pm_deg         51.9674 deg   at least 45  met
loop   vdda_high_vddd_low  stability_sinestep     sinestep_pm_deg     86.89743 deg  at least 60  met
loop   vdda_high_vddd_low  stability_amplitude    ampstage_pm_deg     70.5079 deg   at least 60  met
loop   vdda_high_vddd_low  stability_common_mode  cmfb_pm_deg         49.5678 deg   at least 45  met
=====  ==================  =====================  ==================  ============  ===========  =======

Runs that failed
================

- ota at ss_passives_low: unparsed figure 'the measure ugf' (see build/crossings/ota_ss_passives_low.log)
