daysine clkgen bench
* ==================================================================
* clkgen.sp  Clock path timing and pd release at several phases
* ==================================================================

* ------------------------------------------------------------------
* Clock path as in the macro
* ------------------------------------------------------------------
.include ../spice/daysine_clkgate.spice

* clk and pd arrive at vddd level, clk is gated on vddd, and both
* cross to vdda through their own shifters. Each phase carries 60 fF,
* an estimate of its switch gates and wire.
.subckt clkpath clk pd p1 p1b p1a p1ab p2 p2b p2a p2ab vddd vdda vss
Xgate  clk pd gclk vddd vss daysine_clkgate
Xlsclk gclk clka clkab vddd vdda vss daysine_lshift
Xlspd  pd pda pdab vddd vdda vss daysine_lshift
Xgen   clka pda p1 p1b p1a p1ab p2 p2b p2a p2ab vdda vss daysine_clkgen
Cp1    p1   vss 60f
Cp1b   p1b  vss 60f
Cp1a   p1a  vss 60f
Cp1ab  p1ab vss 60f
Cp2    p2   vss 60f
Cp2b   p2b  vss 60f
Cp2a   p2a  vss 60f
Cp2ab  p2ab vss 60f
.ends clkpath

* ------------------------------------------------------------------
* Supplies and stimuli
* ------------------------------------------------------------------
.param vdd=1.8 vddd=1.8
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* 1 MHz clock with 2 ns edges through 1 kOhm, rising at 100 ns + k us
Vclk  clksrc 0 pulse(0 {vddd} 99n 2n 2n 498n 1000n)
Rclk  clksrc clk 1k

* pd released at six phases of the clock: 2 ns, 0.5 ns and 0.3 ns
* before a rising edge, 1 ns after it, 0.3 ns before a falling edge
* and 1 ns after it
Vpda  pdsa 0 pwl(0 {vddd} 1097n {vddd} 1099n 0)
Vpdb  pdsb 0 pwl(0 {vddd} 1098.5n {vddd} 1100.5n 0)
Vpdc  pdsc 0 pwl(0 {vddd} 1098.7n {vddd} 1100.7n 0)
Vpdd  pdsd 0 pwl(0 {vddd} 1100n {vddd} 1102n 0)
Vpde  pdse 0 pwl(0 {vddd} 1598.7n {vddd} 1600.7n 0)
Vpdf  pdsf 0 pwl(0 {vddd} 1600n {vddd} 1602n 0)
Rpda  pdsa pda 1k
Rpdb  pdsb pdb 1k
Rpdc  pdsc pdc 1k
Rpdd  pdsd pdd 1k
Rpde  pdse pde 1k
Rpdf  pdsf pdf 1k

Xa clk pda a1 a1b a1a a1ab a2 a2b a2a a2ab vddd vdda 0 clkpath
Xb clk pdb b1 b1b b1a b1ab b2 b2b b2a b2ab vddd vdda 0 clkpath
Xc clk pdc c1 c1b c1a c1ab c2 c2b c2a c2ab vddd vdda 0 clkpath
Xd clk pdd d1 d1b d1a d1ab d2 d2b d2a d2ab vddd vdda 0 clkpath
Xe clk pde e1 e1b e1a e1ab e2 e2b e2a e2ab vddd vdda 0 clkpath
Xf clk pdf f1 f1b f1a f1ab f2 f2b f2a f2ab vddd vdda 0 clkpath

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
* quit ends the run once the measures are printed. Without it ngspice
* in batch mode runs the transient a second time, and the measures that
* use other measures then fail.
.control
set num_threads=1
tran 1n 3200n
quit
.endc

* ------------------------------------------------------------------
* Power-down levels
* ------------------------------------------------------------------
.meas tran pd_p1_max   max v(a1)   from=200n to=1000n
.meas tran pd_p2_max   max v(a2)   from=200n to=1000n
.meas tran pd_p1a_max  max v(a1a)  from=200n to=1000n
.meas tran pd_p2a_max  max v(a2a)  from=200n to=1000n
.meas tran pd_p1b_min  min v(a1b)  from=200n to=1000n
.meas tran pd_p2b_min  min v(a2b)  from=200n to=1000n
.meas tran pd_p1ab_min min v(a1ab) from=200n to=1000n
.meas tran pd_p2ab_min min v(a2ab) from=200n to=1000n
.meas tran pd_high_v param='max(max(pd_p1_max, pd_p2_max), max(pd_p1a_max, pd_p2a_max))'
.meas tran pd_bar_low_v param='min(min(pd_p1b_min, pd_p2b_min), min(pd_p1ab_min, pd_p2ab_min))'

* ------------------------------------------------------------------
* Non-overlap gap in steady state
* ------------------------------------------------------------------
* A phase is off below 10 % of vdda and a bar above 90 %. The gap runs
* from the last switch of one phase turning off to the first switch of
* the other turning on.
.meas tran t21_p2    when v(a2)={0.1*vdd}   fall=1 from=2050n
.meas tran t21_p2b   when v(a2b)={0.9*vdd}  rise=1 from=2050n
.meas tran t21_p2a   when v(a2a)={0.1*vdd}  fall=1 from=2050n
.meas tran t21_p2ab  when v(a2ab)={0.9*vdd} rise=1 from=2050n
.meas tran t21_p1    when v(a1)={0.1*vdd}   rise=1 from=2050n
.meas tran t21_p1b   when v(a1b)={0.9*vdd}  fall=1 from=2050n
.meas tran t21_p1a   when v(a1a)={0.1*vdd}  rise=1 from=2050n
.meas tran t21_p1ab  when v(a1ab)={0.9*vdd} fall=1 from=2050n
.meas tran gap21 param='min(min(t21_p1, t21_p1b), min(t21_p1a, t21_p1ab)) - max(max(t21_p2, t21_p2b), max(t21_p2a, t21_p2ab))'

.meas tran t12_p1    when v(a1)={0.1*vdd}   fall=1 from=2550n
.meas tran t12_p1b   when v(a1b)={0.9*vdd}  rise=1 from=2550n
.meas tran t12_p1a   when v(a1a)={0.1*vdd}  fall=1 from=2550n
.meas tran t12_p1ab  when v(a1ab)={0.9*vdd} rise=1 from=2550n
.meas tran t12_p2    when v(a2)={0.1*vdd}   rise=1 from=2550n
.meas tran t12_p2b   when v(a2b)={0.9*vdd}  fall=1 from=2550n
.meas tran t12_p2a   when v(a2a)={0.1*vdd}  rise=1 from=2550n
.meas tran t12_p2ab  when v(a2ab)={0.9*vdd} fall=1 from=2550n
.meas tran gap12 param='min(min(t12_p2, t12_p2b), min(t12_p2a, t12_p2ab)) - max(max(t12_p1, t12_p1b), max(t12_p1a, t12_p1ab))'

.meas tran gap_ns param='1e9*min(gap21, gap12)'

* ------------------------------------------------------------------
* Advance of p1a and p2a
* ------------------------------------------------------------------
* From the advanced pair being wholly off to the main pair starting
* to turn off (main phase below 90 %, its bar above 10 %).
.meas tran a1_p1     when v(a1)={0.9*vdd}   fall=1 from=2550n
.meas tran a1_p1b    when v(a1b)={0.1*vdd}  rise=1 from=2550n
.meas tran adv1 param='min(a1_p1, a1_p1b) - max(t12_p1a, t12_p1ab)'
.meas tran a2_p2     when v(a2)={0.9*vdd}   fall=1 from=2050n
.meas tran a2_p2b    when v(a2b)={0.1*vdd}  rise=1 from=2050n
.meas tran adv2 param='min(a2_p2, a2_p2b) - max(t21_p2a, t21_p2ab)'
.meas tran advance_ns param='1e9*min(adv1, adv2)'

* ------------------------------------------------------------------
* Rise of p1a and p2a against p1 and p2
* ------------------------------------------------------------------
.meas tran r1_p1   when v(a1)={0.5*vdd}  rise=1 from=2050n
.meas tran r1_p1a  when v(a1a)={0.5*vdd} rise=1 from=2050n
.meas tran r2_p2   when v(a2)={0.5*vdd}  rise=1 from=2550n
.meas tran r2_p2a  when v(a2a)={0.5*vdd} rise=1 from=2550n
.meas tran rise_lag_ns param='1e9*min(r1_p1a - r1_p1, r2_p2a - r2_p2)'

* ------------------------------------------------------------------
* Phase widths at half supply
* ------------------------------------------------------------------
.meas tran f1_p1   when v(a1)={0.5*vdd} fall=1 from=2050n
.meas tran f2_p2   when v(a2)={0.5*vdd} fall=1 from=2550n
.meas tran p1_width_ns param='1e9*(f1_p1 - r1_p1)'
.meas tran p2_width_ns param='1e9*(f2_p2 - r2_p2)'

* ------------------------------------------------------------------
* Edges, 10 % to 90 %
* ------------------------------------------------------------------
.meas tran e_p1r  trig v(a1)  val={0.1*vdd} rise=1 from=2050n targ v(a1)  val={0.9*vdd} rise=1 from=2050n
.meas tran e_p1f  trig v(a1)  val={0.9*vdd} fall=1 from=2050n targ v(a1)  val={0.1*vdd} fall=1 from=2050n
.meas tran e_p1br trig v(a1b) val={0.1*vdd} rise=1 from=2050n targ v(a1b) val={0.9*vdd} rise=1 from=2050n
.meas tran e_p1bf trig v(a1b) val={0.9*vdd} fall=1 from=2050n targ v(a1b) val={0.1*vdd} fall=1 from=2050n
.meas tran edge_ns param='1e9*max(max(e_p1r, e_p1f), max(e_p1br, e_p1bf))'

* ------------------------------------------------------------------
* First phases after pd release
* ------------------------------------------------------------------
* A runt would show as a first p1 or p2 far shorter than the
* steady-state width.
.meas tran wa1 trig v(a1) val={0.5*vdd} rise=1 targ v(a1) val={0.5*vdd} fall=1
.meas tran wb1 trig v(b1) val={0.5*vdd} rise=1 targ v(b1) val={0.5*vdd} fall=1
.meas tran wc1 trig v(c1) val={0.5*vdd} rise=1 targ v(c1) val={0.5*vdd} fall=1
.meas tran wd1 trig v(d1) val={0.5*vdd} rise=1 targ v(d1) val={0.5*vdd} fall=1
.meas tran we1 trig v(e1) val={0.5*vdd} rise=1 targ v(e1) val={0.5*vdd} fall=1
.meas tran wf1 trig v(f1) val={0.5*vdd} rise=1 targ v(f1) val={0.5*vdd} fall=1
.meas tran wa2 trig v(a2) val={0.5*vdd} rise=1 targ v(a2) val={0.5*vdd} fall=1
.meas tran wb2 trig v(b2) val={0.5*vdd} rise=1 targ v(b2) val={0.5*vdd} fall=1
.meas tran wc2 trig v(c2) val={0.5*vdd} rise=1 targ v(c2) val={0.5*vdd} fall=1
.meas tran wd2 trig v(d2) val={0.5*vdd} rise=1 targ v(d2) val={0.5*vdd} fall=1
.meas tran we2 trig v(e2) val={0.5*vdd} rise=1 targ v(e2) val={0.5*vdd} fall=1
.meas tran wf2 trig v(f2) val={0.5*vdd} rise=1 targ v(f2) val={0.5*vdd} fall=1
.meas tran first_p1_ns param='1e9*min(min(min(wa1, wb1), min(wc1, wd1)), min(we1, wf1))'
.meas tran first_p2_ns param='1e9*min(min(min(wa2, wb2), min(wc2, wd2)), min(we2, wf2))'

.end
