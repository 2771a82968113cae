daysine ampstage bench
* ==================================================================
* ampstage.sp  Amplitude stage gain for codes 2 to 7
* ==================================================================

.include ../spice/daysine_clkgate.spice
.param vdd=1.8 vddd=1.8
.param lev=0.6769

* ------------------------------------------------------------------
* Supplies and common mode
* ------------------------------------------------------------------
Vsa   vdda 0 {vdd}
Vsd   vddd 0 {vddd}
Vcm   cmsrc 0 {vdd/2}
Rcm   cmsrc vcm 100

* ------------------------------------------------------------------
* Clock path as in the macro
* ------------------------------------------------------------------
Vclk  clksrc 0 pulse(0 {vddd} 0 2n 2n 498n 1u)
Rclk  clksrc clk 1k
Xgate clk 0 gclk vddd 0 daysine_clkgate
Xlck  gclk clka clkab vddd vdda 0 daysine_lshift
Xgen  clka 0 p1 p1b p1a p1ab p2 p2b p2a p2ab vdda 0 daysine_clkgen

* ------------------------------------------------------------------
* Staircase in place of stage 1
* ------------------------------------------------------------------
* The peak stage-1 level, +lev in p2 of odd cycles and -lev in p2 of
* even ones, back at vcm 20 ns into p1 as stage 1 resets. 20 ns edges and
* 500 Ohm stand for the settling OTA1.
Vpp   vpa  cmsrc pulse(0 {lev/2} 1.51u 20n 20n 500n 2u)
Vnp   psrc vpa   pulse(0 {-lev/2} 2.51u 20n 20n 500n 2u)
Vpn   vna  cmsrc pulse(0 {-lev/2} 1.51u 20n 20n 500n 2u)
Vnn   nsrc vna   pulse(0 {lev/2} 2.51u 20n 20n 500n 2u)
Rv1p  psrc v1p 500
Rv1n  nsrc v1n 500

* ------------------------------------------------------------------
* Code and hold, changed 30 ns after p1 falls
* ------------------------------------------------------------------
* four cycles a code: G = 2, 3, 4, 5, 6, 7
Vg1   g1src 0 pulse(0 {vdd} 5.53u 2n 2n 4u 8u)
Vg2   g2src 0 pulse({vdd} 0 9.53u 2n 2n 8u 16u)
Vg4   g4src 0 pwl(0 0 9.53u 0 9.532u {vdd})
Vh2   h2src 0 pwl(0 {vdd} 1.53u {vdd} 1.532u 0)
Rg1   g1src g1 1k
Rg2   g2src g2 1k
Rg4   g4src g4 1k
Rh2   h2src hold2 1k

* ------------------------------------------------------------------
* Stage 2 with its pin loads
* ------------------------------------------------------------------
* bias from BIAS through its pd shifter, pd held low. ib1 feeds a copy
* of the OTA1 input it has in the macro, the two-unit diode.
Rpd   0     pdin 1k
Xlpd  pdin  pda pdab vddd vdda 0 daysine_lshift
Xbias ibo1 ibo2 pda pdab vdda 0 daysine_bias
Vib1  ibo1 ib1 0
Vib2  ibo2 ib2 0
XD1   ib1   ib1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
Cwib1 ib1   0 20f
Cwib2 ib2   0 20f
Xas   v1p v1n vcm outp outn g1 g2 g4 hold2 0 ib2
+     p1 p1b p1a p1ab p2 p2b p2a p2ab 0 vdda vdda 0 daysine_ampstage
Clp   outp 0 1p
Cln   outn 0 1p

* ------------------------------------------------------------------
* Gain of each code from its last two cycles
* ------------------------------------------------------------------
* input sampled at the end of p2 in cycle c, output held in p2 of c+1
.meas tran in2a  find par('v(v1p)-v(v1n)') at=3.98u
.meas tran in2b  find par('v(v1p)-v(v1n)') at=4.98u
.meas tran out2a find par('v(outp)-v(outn)') at=4.98u
.meas tran out2b find par('v(outp)-v(outn)') at=5.98u
.meas tran in3a  find par('v(v1p)-v(v1n)') at=7.98u
.meas tran in3b  find par('v(v1p)-v(v1n)') at=8.98u
.meas tran out3a find par('v(outp)-v(outn)') at=8.98u
.meas tran out3b find par('v(outp)-v(outn)') at=9.98u
.meas tran in4a  find par('v(v1p)-v(v1n)') at=11.98u
.meas tran in4b  find par('v(v1p)-v(v1n)') at=12.98u
.meas tran out4a find par('v(outp)-v(outn)') at=12.98u
.meas tran out4b find par('v(outp)-v(outn)') at=13.98u
.meas tran in5a  find par('v(v1p)-v(v1n)') at=15.98u
.meas tran in5b  find par('v(v1p)-v(v1n)') at=16.98u
.meas tran out5a find par('v(outp)-v(outn)') at=16.98u
.meas tran out5b find par('v(outp)-v(outn)') at=17.98u
.meas tran in6a  find par('v(v1p)-v(v1n)') at=19.98u
.meas tran in6b  find par('v(v1p)-v(v1n)') at=20.98u
.meas tran out6a find par('v(outp)-v(outn)') at=20.98u
.meas tran out6b find par('v(outp)-v(outn)') at=21.98u
.meas tran in7a  find par('v(v1p)-v(v1n)') at=23.98u
.meas tran in7b  find par('v(v1p)-v(v1n)') at=24.98u
.meas tran out7a find par('v(outp)-v(outn)') at=24.98u
.meas tran out7b find par('v(outp)-v(outn)') at=25.98u
.meas tran err2 param='100*abs((out2a-out2b)/(in2a-in2b)/0.50-1)'
.meas tran err3 param='100*abs((out3a-out3b)/(in3a-in3b)/0.75-1)'
.meas tran err4 param='100*abs((out4a-out4b)/(in4a-in4b)/1.00-1)'
.meas tran err5 param='100*abs((out5a-out5b)/(in5a-in5b)/1.25-1)'
.meas tran err6 param='100*abs((out6a-out6b)/(in6a-in6b)/1.50-1)'
.meas tran err7 param='100*abs((out7a-out7b)/(in7a-in7b)/1.75-1)'
.meas tran ib2 avg i(vib2) from=1u to=26u
.meas tran ib2_ua param='ib2*1e6'
.meas tran gain_error_pct param='max(max(max(err2,err3),max(err4,err5)),max(err6,err7))'

.control
set num_threads=1
* the default solver: KLU held the amplitude stage at 90 ps steps after
* wake in some device orders (failure note 59)
tran 5n 26.1u
quit
.endc
.end
