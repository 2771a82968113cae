.. This file is written by scripts/crossings.py (python3 scripts/crossings.py crossings --bench ota). Edit the script, not this file.

=======================
Daysine range crossings
=======================

The ota bench ran once, outside CI, at the crossings of the specification's supply, temperature and process ranges that its corners do not cover.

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
Date                  2026-12-24 05:48 UTC
Commit                0766de7
Machine               vm, AMD EPYC, 8 cores, Linux 6.18.44-fc-v5701
Simulations at once   4
CPU time of all runs  1.2 min
====================  =============================================

The working tree was clean.

Each simulation ran one bench at one corner with one ngspice thread. The CPU time of a run is that of signoff and its ngspice process.

=========================  =======  ========
Run                        CPU (s)  Wall (s)
=========================  =======  ========
ota at ff_hot_low          10       10
ota at ff_cold_high        11       11
ota at ss_hot_high         12       12
ota at ss_passives_low     10       10
ota at ff_passives_high    10       10
ota at vdda_low_vddd_high  11       11
ota at vdda_high_vddd_low  11       11
=========================  =======  ========

Results
=======

The table gives, for each bench and case, every row of the specification and of the project that the bench is judged by, with its figure and verdict. Rows of mismatch samples are not run here.

=====  ==================  ==============  =============  ===========  ===========  =======
Bench  Case                Row             Figure         Value        Limit        Verdict
=====  ==================  ==============  =============  ===========  ===========  =======
ota    ff_hot_low          ota_gain        gain_db        71.1583 dB   at least 66  met
ota    ff_hot_low          ota_gain_swing  gain_swing_db  67.93984 dB  at least 60  met
ota    ff_cold_high        ota_gain        gain_db        71.3816 dB   at least 66  met
ota    ff_cold_high        ota_gain_swing  gain_swing_db  70.54641 dB  at least 60  met
ota    ss_hot_high         ota_gain        gain_db        72.80138 dB  at least 66  met
ota    ss_hot_high         ota_gain_swing  gain_swing_db  71.09816 dB  at least 60  met
ota    ss_passives_low     ota_gain        gain_db        72.47358 dB  at least 66  met
ota    ss_passives_low     ota_gain_swing  gain_swing_db  70.95795 dB  at least 60  met
ota    ff_passives_high    ota_gain        gain_db        71.36429 dB  at least 66  met
ota    ff_passives_high    ota_gain_swing  gain_swing_db  69.95128 dB  at least 60  met
ota    vdda_low_vddd_high  ota_gain        gain_db        71.85069 dB  at least 66  met
ota    vdda_low_vddd_high  ota_gain_swing  gain_swing_db  70.52699 dB  at least 60  met
ota    vdda_high_vddd_low  ota_gain        gain_db        71.79289 dB  at least 66  met
ota    vdda_high_vddd_low  ota_gain_swing  gain_swing_db  70.07775 dB  at least 60  met
=====  ==================  ==============  =============  ===========  ===========  =======
