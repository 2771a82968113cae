daysine powerdown bench
* ==================================================================
* powerdown.sp  Analog supply current of the sleeping macro
* ==================================================================

.include ../spice/daysine_top.spice
.include ../spice/daysine_seq.spice
.param vdd=1.9 vddd=1.9

* ------------------------------------------------------------------
* Three macros in sleep, clk running, parked low and parked high
* ------------------------------------------------------------------
* Each macro has its own vdda source, so its current is read alone.
Vsa1  vdda1 0 {vdd}
Vsa2  vdda2 0 {vdd}
Vsa3  vdda3 0 {vdd}
Vsd   vddd  0 {vddd}
Vcm   cmsrc 0 {vdd/2}
Rcm   cmsrc vcm 100
Vrp   rpsrc 0 {vdd/2+0.3}
Vrn   rnsrc 0 {vdd/2-0.3}
Rrp   rpsrc refp 1k
Rrn   rnsrc refn 1k

Vclk  clksrc 0 pulse(0 {vddd} 0 2n 2n 498n 1u)
Rclk1 clksrc clk1 1k
Rclk2 0      clk2 1k
Rclk3 vddd   clk3 1k
Rpd   vddd   pd   1k
Rg    vddd   gain 1k

X1    vdda1 vddd 0 clk1 pd gain gain gain vcm refp refn outp1 outn1 ready1 daysine_top
X2    vdda2 vddd 0 clk2 pd gain gain gain vcm refp refn outp2 outn2 ready2 daysine_top
X3    vdda3 vddd 0 clk3 pd gain gain gain vcm refp refn outp3 outn3 ready3 daysine_top
Clp1  outp1 0 1p
Cln1  outn1 0 1p
Clp2  outp2 0 1p
Cln2  outn2 0 1p
Clp3  outp3 0 1p
Cln3  outn3 0 1p

* ------------------------------------------------------------------
* Current over the last three clock periods
* ------------------------------------------------------------------
.meas tran irun avg i(vsa1) from=3u to=6u
.meas tran ilow avg i(vsa2) from=3u to=6u
.meas tran ihigh avg i(vsa3) from=3u to=6u
.meas tran idda_run_na  param='-irun*1e9'
.meas tran idda_low_na  param='-ilow*1e9'
.meas tran idda_high_na param='-ihigh*1e9'
.meas tran idda_na param='max(max(idda_run_na,idda_low_na),idda_high_na)'

.control
set num_threads=1
* KLU solver: figures within 0.5 % of the default at half the CPU on these
* netlists, where the stage benches stall with it (failure note 59)
option klu
save i(vsa1) i(vsa2) i(vsa3)
tran 10n 6u
quit
.endc
.end
