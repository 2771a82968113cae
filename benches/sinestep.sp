daysine sinestep bench
* ==================================================================
* sinestep.sp  Sine-step stage levels over the first period
* ==================================================================

.include ../spice/daysine_clkgate.spice
.param vdd=1.8 vddd=1.8

* ------------------------------------------------------------------
* Supplies, references and common mode
* ------------------------------------------------------------------
Vsa   vdda 0 {vdd}
Vsd   vddd 0 {vddd}
Vcm   cmsrc 0 {vdd/2}
Rcm   cmsrc vcm 100
Vrp   rpsrc 0 {vdd/2+0.3}
Vrn   rnsrc 0 {vdd/2-0.3}
Rrp   rpsrc refp 1k
Rrn   rnsrc refn 1k

* ------------------------------------------------------------------
* Clock path as in the macro
* ------------------------------------------------------------------
* 1 MHz, rising at k us, 2 ns edges through 1 kOhm
Vclk  clksrc 0 pulse(0 {vddd} 0 2n 2n 498n 1u)
Rclk  clksrc clk 1k
Xgate clk 0 gclk vddd 0 daysine_clkgate
Xlck  gclk clka clkab vddd vdda 0 daysine_lshift
Xgen  clka 0 p1 p1b p1a p1ab p2 p2b p2a p2ab vdda 0 daysine_clkgen

* ------------------------------------------------------------------
* Step controls at vdda level
* ------------------------------------------------------------------
* Step 0 starts with p1 at 1 us and repeats every 16 us. sel moves
* 30 ns into p1 and pol 30 ns after the p1 before its step, as the
* sequencer sets them.
Vs1   s1src  0 pulse({vdd} 0 2.03u 2n 2n 6u 8u)
Vs2   s2src  0 pulse({vdd} 0 3.03u 2n 2n 4u 8u)
Vs3   s3src  0 pulse({vdd} 0 4.03u 2n 2n 2u 8u)
Vs4   s4src  0 {vdd}
Vpol  polsrc 0 pulse(0 {vdd} 8.53u 2n 2n 8u 16u)
Vh1   h1src  0 pwl(0 {vdd} 1.03u {vdd} 1.032u 0)
Vh2   h2src  0 pwl(0 {vdd} 1.53u {vdd} 1.532u 0)
Rs1   s1src  s1   1k
Rs2   s2src  s2   1k
Rs3   s3src  s3   1k
Rs4   s4src  s4   1k
Rpol  polsrc pol  1k
Rh1   h1src  hold1 1k
Rh2   h2src  hold2 1k

* level finder marker at the first period after hold, the one that
* the wake time of the macro counts on
Vmark mark 0 pwl(0 0 1.1u 0 1.102u {vdd})

* ------------------------------------------------------------------
* Stage 1, loaded by stage 2 at code 7
* ------------------------------------------------------------------
* bias from BIAS through its pd shifter, pd held low; its operating
* point is the running one at every corner, and the bias bench covers
* its start-up. The 0 V sources read the two currents.
Rpd   0     pdin 1k
Xlpd  pdin  pda pdab vddd vdda 0 daysine_lshift
Xbias ibo1 ibo2 pda pdab vdda 0 daysine_bias
Vib1  ibo1 ib1 0
Vib2  ibo2 ib2 0
Cwib1 ib1   0 20f
Cwib2 ib2   0 20f
Xss   refp refn vcm v1p v1n s1 s2 s3 s4 pol hold1 ib1
+     p1 p1b p1a p1ab p2 p2b p2a p2ab 0 vdda vdda 0 daysine_sinestep
Xas   v1p v1n vcm outp outn vdda vdda vdda hold2 0 ib2
+     p1 p1b p1a p1ab p2 p2b p2a p2ab 0 vdda vdda 0 daysine_ampstage
Cwv1p v1p 0 40f
Cwv1n v1n 0 40f
Clp   outp 0 1p
Cln   outn 0 1p

.meas tran ib1 avg i(vib1) from=1u to=17u
.meas tran ib2 avg i(vib2) from=1u to=17u
.meas tran ib1_ua param='ib1*1e6'
.meas tran ib2_ua param='ib2*1e6'

.control
set num_threads=1
* KLU solver, same figures as the default at less CPU
option klu
save v(v1p) v(v1n) v(p2) v(mark) i(vib1) i(vib2)
tran 5n 17.1u
wrdata wave.txt v(v1p)-v(v1n) v(p2) v(mark)
quit
.endc
.end
