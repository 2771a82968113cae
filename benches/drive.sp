daysine drive bench
* ==================================================================
* drive.sp  Output pins into a resetting ADC sampling capacitor
* ==================================================================

.include ../spice/daysine_clkgate.spice
.param vdd=1.8 vddd=1.8

* stage-1 levels of steps 0 to 3 at 0.690 V full scale
.param m0=0.1346 m1=0.3833 m2=0.5737 m3=0.6767
.param h0={m0/2} h1={m1/2} h2={m2/2} h3={m3/2}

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
* Two sine periods in step order, led in by step 15, so that each pin
* makes the steps it makes in the macro. Each level stands through p2
* and returns to vcm early in p1, with the edges and 500 Ohm of the
* ampstage bench.
Vsp   psrc cmsrc pwl(0 0
+  1.51u 0  1.53u {-h0}  2.03u {-h0}  2.05u 0
+  2.51u 0  2.53u {h0}   3.03u {h0}   3.05u 0
+  3.51u 0  3.53u {h1}   4.03u {h1}   4.05u 0
+  4.51u 0  4.53u {h2}   5.03u {h2}   5.05u 0
+  5.51u 0  5.53u {h3}   6.03u {h3}   6.05u 0
+  6.51u 0  6.53u {h3}   7.03u {h3}   7.05u 0
+  7.51u 0  7.53u {h2}   8.03u {h2}   8.05u 0
+  8.51u 0  8.53u {h1}   9.03u {h1}   9.05u 0
+  9.51u 0  9.53u {h0}  10.03u {h0}  10.05u 0
+ 10.51u 0 10.53u {-h0} 11.03u {-h0} 11.05u 0
+ 11.51u 0 11.53u {-h1} 12.03u {-h1} 12.05u 0
+ 12.51u 0 12.53u {-h2} 13.03u {-h2} 13.05u 0
+ 13.51u 0 13.53u {-h3} 14.03u {-h3} 14.05u 0
+ 14.51u 0 14.53u {-h3} 15.03u {-h3} 15.05u 0
+ 15.51u 0 15.53u {-h2} 16.03u {-h2} 16.05u 0
+ 16.51u 0 16.53u {-h1} 17.03u {-h1} 17.05u 0
+ 17.51u 0 17.53u {-h0} 18.03u {-h0} 18.05u 0
+ 18.51u 0 18.53u {h0}  19.03u {h0}  19.05u 0
+ 19.51u 0 19.53u {h1}  20.03u {h1}  20.05u 0
+ 20.51u 0 20.53u {h2}  21.03u {h2}  21.05u 0
+ 21.51u 0 21.53u {h3}  22.03u {h3}  22.05u 0
+ 22.51u 0 22.53u {h3}  23.03u {h3}  23.05u 0
+ 23.51u 0 23.53u {h2}  24.03u {h2}  24.05u 0
+ 24.51u 0 24.53u {h1}  25.03u {h1}  25.05u 0
+ 25.51u 0 25.53u {h0}  26.03u {h0}  26.05u 0
+ 26.51u 0 26.53u {-h0} 27.03u {-h0} 27.05u 0
+ 27.51u 0 27.53u {-h1} 28.03u {-h1} 28.05u 0
+ 28.51u 0 28.53u {-h2} 29.03u {-h2} 29.05u 0
+ 29.51u 0 29.53u {-h3} 30.03u {-h3} 30.05u 0
+ 30.51u 0 30.53u {-h3} 31.03u {-h3} 31.05u 0
+ 31.51u 0 31.53u {-h2} 32.03u {-h2} 32.05u 0
+ 32.51u 0 32.53u {-h1} 33.03u {-h1} 33.05u 0
+ 33.51u 0 33.53u {-h0} 34.03u {-h0} 34.05u 0)
Vsn   nsrc cmsrc pwl(0 0
+  1.51u 0  1.53u {h0}   2.03u {h0}   2.05u 0
+  2.51u 0  2.53u {-h0}  3.03u {-h0}  3.05u 0
+  3.51u 0  3.53u {-h1}  4.03u {-h1}  4.05u 0
+  4.51u 0  4.53u {-h2}  5.03u {-h2}  5.05u 0
+  5.51u 0  5.53u {-h3}  6.03u {-h3}  6.05u 0
+  6.51u 0  6.53u {-h3}  7.03u {-h3}  7.05u 0
+  7.51u 0  7.53u {-h2}  8.03u {-h2}  8.05u 0
+  8.51u 0  8.53u {-h1}  9.03u {-h1}  9.05u 0
+  9.51u 0  9.53u {-h0} 10.03u {-h0} 10.05u 0
+ 10.51u 0 10.53u {h0}  11.03u {h0}  11.05u 0
+ 11.51u 0 11.53u {h1}  12.03u {h1}  12.05u 0
+ 12.51u 0 12.53u {h2}  13.03u {h2}  13.05u 0
+ 13.51u 0 13.53u {h3}  14.03u {h3}  14.05u 0
+ 14.51u 0 14.53u {h3}  15.03u {h3}  15.05u 0
+ 15.51u 0 15.53u {h2}  16.03u {h2}  16.05u 0
+ 16.51u 0 16.53u {h1}  17.03u {h1}  17.05u 0
+ 17.51u 0 17.53u {h0}  18.03u {h0}  18.05u 0
+ 18.51u 0 18.53u {-h0} 19.03u {-h0} 19.05u 0
+ 19.51u 0 19.53u {-h1} 20.03u {-h1} 20.05u 0
+ 20.51u 0 20.53u {-h2} 21.03u {-h2} 21.05u 0
+ 21.51u 0 21.53u {-h3} 22.03u {-h3} 22.05u 0
+ 22.51u 0 22.53u {-h3} 23.03u {-h3} 23.05u 0
+ 23.51u 0 23.53u {-h2} 24.03u {-h2} 24.05u 0
+ 24.51u 0 24.53u {-h1} 25.03u {-h1} 25.05u 0
+ 25.51u 0 25.53u {-h0} 26.03u {-h0} 26.05u 0
+ 26.51u 0 26.53u {h0}  27.03u {h0}  27.05u 0
+ 27.51u 0 27.53u {h1}  28.03u {h1}  28.05u 0
+ 28.51u 0 28.53u {h2}  29.03u {h2}  29.05u 0
+ 29.51u 0 29.53u {h3}  30.03u {h3}  30.05u 0
+ 30.51u 0 30.53u {h3}  31.03u {h3}  31.05u 0
+ 31.51u 0 31.53u {h2}  32.03u {h2}  32.05u 0
+ 32.51u 0 32.53u {h1}  33.03u {h1}  33.05u 0
+ 33.51u 0 33.53u {h0}  34.03u {h0}  34.05u 0)
Rv1p  psrc v1p 500
Rv1n  nsrc v1n 500

* ------------------------------------------------------------------
* Code 7 and hold, hold released 30 ns after p1 falls
* ------------------------------------------------------------------
Vg    gsrc  0 {vdd}
Vh2   h2src 0 pwl(0 {vdd} 1.53u {vdd} 1.532u 0)
Rg1   gsrc  g1 1k
Rg2   gsrc  g2 1k
Rg4   gsrc  g4 1k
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
* ADC sampling capacitors
* ------------------------------------------------------------------
* The ADC is outside the macro, so its switches are ideal. 150 Ohm
* stands for a bootstrapped sampling switch. With 0.5 pF it settles in
* 75 ps, so the capacitor takes its share of the pin charge at once,
* the hardest case for OTA2.
* One capacitor pair serves both windows in turn, so that no pin is
* pulled in p1 just before the p2 window it is read in. In every
* second cycle it acquires from 400 ns after clk falls until clk rises,
* the last 100 ns of p2, and takes the same level again in the last
* 100 ns of the next p1, while the pins float. Each acquisition starts
* from vcm, break-before-make.
.model adcsw sw vt=0.5 vh=0 ron=150 roff=1e12

* acquire in p2, then in p1
Vaq2  aq  aq1  pulse(0 1 3.9u  2n 2n 98n   2u)
Vaq1  aq1 0    pulse(0 1 4.4u  2n 2n 98n   2u)

* reset before each window
Vrs2  rs  rs1  pulse(0 1 2.52u 2n 2n 1366n 2u)
Vrs1  rs1 0    pulse(0 1 4.02u 2n 2n 366n  2u)

Sap   outp adcp aq 0 adcsw
San   outn adcn aq 0 adcsw
Srp   adcp cmsrc rs 0 adcsw
Srn   adcn cmsrc rs 0 adcsw
Cap   adcp 0 0.5p
Can   adcn 0 0.5p

* A second pair acquires the odd steps in the last 100 ns of p2, each
* time from the opposite of the sample it takes, as an ADC may leave
* it. It draws twice the charge of a capacitor reset to vcm. In the
* second period it starts from the opposite peak instead, as another
* channel of the ADC may leave it.
.param o1={1.75*h1} o3={1.75*h3} o5={1.75*h2} o7={1.75*h0} peak={1.75*h3}
Vop   opp  cmsrc pwl(0 {-o1}
+  5.5u {-o1}  5.52u {-o3}   7.5u {-o3}   7.52u {-o5}   9.5u {-o5}   9.52u {-o7}
+ 11.5u {-o7} 11.52u {o1}   13.5u {o1}   13.52u {o3}   15.5u {o3}   15.52u {o5}
+ 17.5u {o5}  17.52u {-peak} 27.5u {-peak} 27.52u {peak})
Von   opn  cmsrc pwl(0 {o1}
+  5.5u {o1}   5.52u {o3}    7.5u {o3}    7.52u {o5}    9.5u {o5}    9.52u {o7}
+ 11.5u {o7}  11.52u {-o1}  13.5u {-o1}  13.52u {-o3}  15.5u {-o3}  15.52u {-o5}
+ 17.5u {-o5} 17.52u {peak}  27.5u {peak}  27.52u {-peak})
Vaqo  aqo  0     pulse(0 1 4.9u  2n 2n 98n  2u)
Vrso  rso  0     pulse(0 1 4.52u 2n 2n 366n 2u)
Sop   outp adcop aqo 0 adcsw
Son   outn adcon aqo 0 adcsw
Srop  adcop opp  rso 0 adcsw
Sron  adcon opn  rso 0 adcsw
Cop   adcop 0 0.5p
Con   adcon 0 0.5p

* ------------------------------------------------------------------
* Acquired levels
* ------------------------------------------------------------------
* Step s is sampled from stage 1 in p2 of cycle s+2, driven in p2 of
* cycle s+3 and read 10 ns after each window. The ideal is G/4 times
* the sampled input, as amplitude_codes takes it, so the figure holds
* the stage's own gain error and offset besides the ADC's pull. pin is
* the level 5 ns before the p2 window, with the ADC off the pins.
.meas tran in0    find par('v(v1p)-v(v1n)')   at=2.98u
.meas tran pin0   find par('v(outp)-v(outn)') at=3.895u
.meas tran p2v0   find par('v(adcp)-v(adcn)') at=4.01u
.meas tran p1v0   find par('v(adcp)-v(adcn)') at=4.51u
.meas tran in2    find par('v(v1p)-v(v1n)')   at=4.98u
.meas tran pin2   find par('v(outp)-v(outn)') at=5.895u
.meas tran p2v2   find par('v(adcp)-v(adcn)') at=6.01u
.meas tran p1v2   find par('v(adcp)-v(adcn)') at=6.51u
.meas tran in4    find par('v(v1p)-v(v1n)')   at=6.98u
.meas tran pin4   find par('v(outp)-v(outn)') at=7.895u
.meas tran p2v4   find par('v(adcp)-v(adcn)') at=8.01u
.meas tran p1v4   find par('v(adcp)-v(adcn)') at=8.51u
.meas tran in6    find par('v(v1p)-v(v1n)')   at=8.98u
.meas tran pin6   find par('v(outp)-v(outn)') at=9.895u
.meas tran p2v6   find par('v(adcp)-v(adcn)') at=10.01u
.meas tran p1v6   find par('v(adcp)-v(adcn)') at=10.51u
.meas tran in8    find par('v(v1p)-v(v1n)')   at=10.98u
.meas tran pin8   find par('v(outp)-v(outn)') at=11.895u
.meas tran p2v8   find par('v(adcp)-v(adcn)') at=12.01u
.meas tran p1v8   find par('v(adcp)-v(adcn)') at=12.51u
.meas tran in10   find par('v(v1p)-v(v1n)')   at=12.98u
.meas tran pin10  find par('v(outp)-v(outn)') at=13.895u
.meas tran p2v10  find par('v(adcp)-v(adcn)') at=14.01u
.meas tran p1v10  find par('v(adcp)-v(adcn)') at=14.51u
.meas tran in12   find par('v(v1p)-v(v1n)')   at=14.98u
.meas tran pin12  find par('v(outp)-v(outn)') at=15.895u
.meas tran p2v12  find par('v(adcp)-v(adcn)') at=16.01u
.meas tran p1v12  find par('v(adcp)-v(adcn)') at=16.51u
.meas tran in14   find par('v(v1p)-v(v1n)')   at=16.98u
.meas tran pin14  find par('v(outp)-v(outn)') at=17.895u
.meas tran p2v14  find par('v(adcp)-v(adcn)') at=18.01u
.meas tran p1v14  find par('v(adcp)-v(adcn)') at=18.51u

* odd steps from the opposite sample
.meas tran in1    find par('v(v1p)-v(v1n)')   at=3.98u
.meas tran pov1   find par('v(adcop)-v(adcon)') at=5.01u
.meas tran in3    find par('v(v1p)-v(v1n)')   at=5.98u
.meas tran pov3   find par('v(adcop)-v(adcon)') at=7.01u
.meas tran in5    find par('v(v1p)-v(v1n)')   at=7.98u
.meas tran pov5   find par('v(adcop)-v(adcon)') at=9.01u
.meas tran in7    find par('v(v1p)-v(v1n)')   at=9.98u
.meas tran pov7   find par('v(adcop)-v(adcon)') at=11.01u
.meas tran in9    find par('v(v1p)-v(v1n)')   at=11.98u
.meas tran pov9   find par('v(adcop)-v(adcon)') at=13.01u
.meas tran in11   find par('v(v1p)-v(v1n)')   at=13.98u
.meas tran pov11  find par('v(adcop)-v(adcon)') at=15.01u
.meas tran in13   find par('v(v1p)-v(v1n)')   at=15.98u
.meas tran pov13  find par('v(adcop)-v(adcon)') at=17.01u

* odd steps of the second period from the opposite peak
.meas tran ik1    find par('v(v1p)-v(v1n)')   at=19.98u
.meas tran pok1   find par('v(adcop)-v(adcon)') at=21.01u
.meas tran ik3    find par('v(v1p)-v(v1n)')   at=21.98u
.meas tran pok3   find par('v(adcop)-v(adcon)') at=23.01u
.meas tran ik5    find par('v(v1p)-v(v1n)')   at=23.98u
.meas tran pok5   find par('v(adcop)-v(adcon)') at=25.01u
.meas tran ik7    find par('v(v1p)-v(v1n)')   at=25.98u
.meas tran pok7   find par('v(adcop)-v(adcon)') at=27.01u
.meas tran ik9    find par('v(v1p)-v(v1n)')   at=27.98u
.meas tran pok9   find par('v(adcop)-v(adcon)') at=29.01u
.meas tran ik11   find par('v(v1p)-v(v1n)')   at=29.98u
.meas tran pok11  find par('v(adcop)-v(adcon)') at=31.01u
.meas tran ik13   find par('v(v1p)-v(v1n)')   at=31.98u
.meas tran pok13  find par('v(adcop)-v(adcon)') at=33.01u

* errors against G/4 = 1.75 times the input, %
.meas tran e2_0   param='100*abs(p2v0/(1.75*in0)-1)'
.meas tran e2_2   param='100*abs(p2v2/(1.75*in2)-1)'
.meas tran e2_4   param='100*abs(p2v4/(1.75*in4)-1)'
.meas tran e2_6   param='100*abs(p2v6/(1.75*in6)-1)'
.meas tran e2_8   param='100*abs(p2v8/(1.75*in8)-1)'
.meas tran e2_10  param='100*abs(p2v10/(1.75*in10)-1)'
.meas tran e2_12  param='100*abs(p2v12/(1.75*in12)-1)'
.meas tran e2_14  param='100*abs(p2v14/(1.75*in14)-1)'
.meas tran e1_0   param='100*abs(p1v0/(1.75*in0)-1)'
.meas tran e1_2   param='100*abs(p1v2/(1.75*in2)-1)'
.meas tran e1_4   param='100*abs(p1v4/(1.75*in4)-1)'
.meas tran e1_6   param='100*abs(p1v6/(1.75*in6)-1)'
.meas tran e1_8   param='100*abs(p1v8/(1.75*in8)-1)'
.meas tran e1_10  param='100*abs(p1v10/(1.75*in10)-1)'
.meas tran e1_12  param='100*abs(p1v12/(1.75*in12)-1)'
.meas tran e1_14  param='100*abs(p1v14/(1.75*in14)-1)'

.meas tran eo_1   param='100*abs(pov1/(1.75*in1)-1)'
.meas tran eo_3   param='100*abs(pov3/(1.75*in3)-1)'
.meas tran eo_5   param='100*abs(pov5/(1.75*in5)-1)'
.meas tran eo_7   param='100*abs(pov7/(1.75*in7)-1)'
.meas tran eo_9   param='100*abs(pov9/(1.75*in9)-1)'
.meas tran eo_11  param='100*abs(pov11/(1.75*in11)-1)'
.meas tran eo_13  param='100*abs(pov13/(1.75*in13)-1)'

.meas tran ek_1   param='100*abs(pok1/(1.75*ik1)-1)'
.meas tran ek_3   param='100*abs(pok3/(1.75*ik3)-1)'
.meas tran ek_5   param='100*abs(pok5/(1.75*ik5)-1)'
.meas tran ek_7   param='100*abs(pok7/(1.75*ik7)-1)'
.meas tran ek_9   param='100*abs(pok9/(1.75*ik9)-1)'
.meas tran ek_11  param='100*abs(pok11/(1.75*ik11)-1)'
.meas tran ek_13  param='100*abs(pok13/(1.75*ik13)-1)'

* pin without the ADC against G/4, %
.meas tran eu_0   param='100*abs(pin0/(1.75*in0)-1)'
.meas tran eu_2   param='100*abs(pin2/(1.75*in2)-1)'
.meas tran eu_4   param='100*abs(pin4/(1.75*in4)-1)'
.meas tran eu_6   param='100*abs(pin6/(1.75*in6)-1)'
.meas tran eu_8   param='100*abs(pin8/(1.75*in8)-1)'
.meas tran eu_10  param='100*abs(pin10/(1.75*in10)-1)'
.meas tran eu_12  param='100*abs(pin12/(1.75*in12)-1)'
.meas tran eu_14  param='100*abs(pin14/(1.75*in14)-1)'

.meas tran acquire_error_pct param='max(max(max(e2_0,e2_2),max(e2_4,e2_6)),max(max(e2_8,e2_10),max(e2_12,e2_14)))'
.meas tran acquire_opposite_error_pct param='max(max(max(eo_1,eo_3),max(eo_5,eo_7)),max(max(eo_9,eo_11),eo_13))'
.meas tran acquire_peak_error_pct param='max(max(max(ek_1,ek_3),max(ek_5,ek_7)),max(max(ek_9,ek_11),ek_13))'
.meas tran acquire_p1_error_pct param='max(max(max(e1_0,e1_2),max(e1_4,e1_6)),max(max(e1_8,e1_10),max(e1_12,e1_14)))'

* ------------------------------------------------------------------
* Drive window against the clk falling edge
* ------------------------------------------------------------------
* taken in the cycle that drives step 8
.meas tran clk_fall  when v(clk)='vddd/2' fall=1 td=11.4u
.meas tran p2_start  when v(p2)='vdd/2' rise=1 td=11.4u
.meas tran og_on     when v(xas.og)='vdd/2' rise=1 td=11.4u
.meas tran og_off    when v(xas.og)='vdd/2' fall=1 td=11.6u
.meas tran p2_end    when v(p2)='vdd/2' fall=1 td=11.6u
.meas tran p2_start_ns    param='1e9*(p2_start-clk_fall)'
.meas tran drive_start_ns param='1e9*(og_on-clk_fall)'
.meas tran drive_end_ns   param='1e9*(og_off-clk_fall)'
.meas tran p2_end_ns      param='1e9*(p2_end-clk_fall)'

.control
set num_threads=1
* the default solver: KLU held the amplitude stage at 90 ps steps after
* wake in some device orders (failure note 59)
tran 5n 34.6u
quit
.endc
.end
