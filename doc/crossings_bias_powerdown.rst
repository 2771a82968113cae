.. This file is written by scripts/crossings.py (python3 scripts/crossings.py crossings --bench bias --bench powerdown). Edit the script, not this file.

=======================
Daysine range crossings
=======================

The benches bias and powerdown ran once each, outside CI, at the crossings of the specification's supply, temperature and process ranges that its corners do not cover.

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
Date                  2026-12-24 23:50 UTC
Commit                706afdf
Machine               vm, AMD EPYC, 8 cores, Linux 7.3.0-fc-v793
Simulations at once   3
CPU time of all runs  23.1 min
====================  ==========================================

The working tree was clean.

Each simulation ran one bench at one corner with one ngspice thread. The CPU time of a run is that of signoff and its ngspice process.

===============================  =======  ========
Run                              CPU (s)  Wall (s)
===============================  =======  ========
bias at ff_hot_low               38       38
bias at ff_cold_high             34       33
bias at ss_hot_high              32       32
bias at ss_passives_low          36       35
bias at ff_passives_high         46       46
bias at vdda_low_vddd_high       34       34
bias at vdda_high_vddd_low       39       39
powerdown at ff_hot_low          163      162
powerdown at ff_cold_high        190      189
powerdown at ss_hot_high         157      157
powerdown at ss_passives_low     150      150
powerdown at ff_passives_high    146      146
powerdown at vdda_low_vddd_high  156      156
powerdown at vdda_high_vddd_low  164      163
===============================  =======  ========

Results
=======

The table gives, for each bench and case, every row of the specification and of the project that the bench is judged by, with its figure and verdict. Rows of mismatch samples are not run here.

=========  ==================  =========================  ===========  ============  ===========  =============
Bench      Case                Row                        Figure       Value         Limit        Verdict
=========  ==================  =========================  ===========  ============  ===========  =============
bias       ff_hot_low          bias_startup               startup_us   0.985287 us   at most 5    met
bias       ff_hot_low          bias_entry_overshoot       over_vdda_v  0.06018364 V  at most 0.1  met
bias       ff_cold_high        bias_startup               startup_us   1.202923 us   at most 5    met
bias       ff_cold_high        bias_entry_overshoot       over_vdda_v  0.05123408 V  at most 0.1  met
bias       ss_hot_high         bias_startup               startup_us   1.385263 us   at most 5    met
bias       ss_hot_high         bias_entry_overshoot       over_vdda_v  0.05820254 V  at most 0.1  met
bias       ss_passives_low     bias_startup               startup_us   1.277899 us   at most 5    met
bias       ss_passives_low     bias_entry_overshoot       over_vdda_v  0.04604379 V  at most 0.1  met
bias       ff_passives_high    bias_startup               startup_us   1.390605 us   at most 5    met
bias       ff_passives_high    bias_entry_overshoot       over_vdda_v  0.0576697 V   at most 0.1  met
bias       vdda_low_vddd_high  bias_startup               startup_us   1.759625 us   at most 5    met
bias       vdda_low_vddd_high  bias_entry_overshoot       over_vdda_v  0.04348639 V  at most 0.1  met
bias       vdda_high_vddd_low  bias_startup               startup_us   0.95333 us    at most 5    met
bias       vdda_high_vddd_low  bias_entry_overshoot       over_vdda_v  0.06534047 V  at most 0.1  met
powerdown  ff_hot_low          powerdown_current          idda_na      10.1258 nA    at most 200  met
powerdown  ff_hot_low          powerdown_current_stretch  idda_na      10.1258 nA    at most 50   met (stretch)
powerdown  ff_cold_high        powerdown_current          idda_na      0.919104 nA   at most 200  met
powerdown  ff_cold_high        powerdown_current_stretch  idda_na      0.919104 nA   at most 50   met (stretch)
powerdown  ss_hot_high         powerdown_current          idda_na      2.02633 nA    at most 200  met
powerdown  ss_hot_high         powerdown_current_stretch  idda_na      2.02633 nA    at most 50   met (stretch)
powerdown  ss_passives_low     powerdown_current          idda_na      0.687474 nA   at most 200  met
powerdown  ss_passives_low     powerdown_current_stretch  idda_na      0.687474 nA   at most 50   met (stretch)
powerdown  ff_passives_high    powerdown_current          idda_na      12.7797 nA    at most 200  met
powerdown  ff_passives_high    powerdown_current_stretch  idda_na      12.7797 nA    at most 50   met (stretch)
powerdown  vdda_low_vddd_high  powerdown_current          idda_na      0.68774 nA    at most 200  met
powerdown  vdda_low_vddd_high  powerdown_current_stretch  idda_na      0.68774 nA    at most 50   met (stretch)
powerdown  vdda_high_vddd_low  powerdown_current          idda_na      12.8338 nA    at most 200  met
powerdown  vdda_high_vddd_low  powerdown_current_stretch  idda_na      12.8338 nA    at most 50   met (stretch)
=========  ==================  =========================  ===========  ============  ===========  =============
