* ==================================================================
* daysine_clkgen.spice  Non-overlapping two-phase clock generator
* ==================================================================

.subckt daysine_clkgen clk pd p1 p1b p1a p1ab p2 p2b p2a p2ab vdda vss

* ------------------------------------------------------------------
* Clock inverse
* ------------------------------------------------------------------
* small, one NOR input to drive
XCKP clkb clk  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XCKN clkb clk  vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------
* Wake latch
* ------------------------------------------------------------------
* p2 is held off after pd release until the first p1 has risen, so
* wake-up begins with a whole p1 and never with a short p2.
* q = nor(pd, qb), small hvt gate since q rests low in power-down
XLAP1 lam1 pd   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XLAP2 q    qb   lam1 vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XLAN1 q    pd   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XLAN2 q    qb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
* qb = nor(p1, q), same size
XLBP1 lbm1 p1   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XLBP2 qb   q    lbm1 vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XLBN1 qb   p1   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XLBN2 qb   q    vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------
* Phase 1 set: x1 = nor(clkb, p2, pd)
* ------------------------------------------------------------------
* x1 rests low in power-down, so hvt pull-ups, 1.5 um for a sub-ns edge
* into the delay stage through three in series
XA1P1 a1m1 clkb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XA1P2 a1m2 p2   a1m1 vdda sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XA1P3 x1   pd   a1m2 vdda sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
* minimum pull-downs
XA1N1 x1   clkb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XA1N2 x1   p2   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XA1N3 x1   pd   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------
* Phase 1 delay
* ------------------------------------------------------------------
* two long-channel inverters set the non-overlap time and the advance,
* L = 4 um for about 10 ns a pair at tt, pfet twice the nfet width for
* even edges
XD1P1 y1   x1   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=4    ad=0.244 as=0.244 pd=2.26  ps=2.26
XD1N1 y1   x1   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42
XD1P2 z1   y1   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=4    ad=0.244 as=0.244 pd=2.26  ps=2.26
XD1N2 z1   y1   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42
* small restoring inverters, w1 = not delayed x1, v1 = delayed x1
XR1P1 w1   z1   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XR1N1 w1   z1   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XR1P2 v1   w1   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XR1N2 v1   w1   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------
* Phase 1 advanced set: s1 = nand(x1, v1), t1 = not s1
* ------------------------------------------------------------------
* s1 rises as soon as x1 falls, a whole delay ahead of w1, and falls
* only after v1 has risen. Series pull-downs at twice the width.
XS1P1 s1   x1   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XS1P2 s1   v1   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XS1N1 s1   x1   s1m  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XS1N2 s1m  v1   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XT1P  t1   s1   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XT1N  t1   s1   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------
* Phase 1 drivers
* ------------------------------------------------------------------
* hvt pull-ups, 2 um for about 1 ns edges into 60 fF at the slow corner
XO1P  p1   w1   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XO1N  p1   w1   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XO1BP p1b  v1   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XO1BN p1b  v1   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XO1AP p1a  s1   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XO1AN p1a  s1   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XO1CP p1ab t1   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XO1CN p1ab t1   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------
* Phase 2 set: x2 = nor(clk, p1, qb)
* ------------------------------------------------------------------
* qb is high in power-down and until the first p1
XA2P1 a2m1 clk  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XA2P2 a2m2 p1   a2m1 vdda sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XA2P3 x2   qb   a2m2 vdda sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
* minimum pull-downs
XA2N1 x2   clk  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XA2N2 x2   p1   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XA2N3 x2   qb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------
* Phase 2 delay
* ------------------------------------------------------------------
* as phase 1
XD2P1 y2   x2   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=4    ad=0.244 as=0.244 pd=2.26  ps=2.26
XD2N1 y2   x2   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42
XD2P2 z2   y2   vdda vdda sky130_fd_pr__pfet_01v8     w=0.84 l=4    ad=0.244 as=0.244 pd=2.26  ps=2.26
XD2N2 z2   y2   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42
XR2P1 w2   z2   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XR2N1 w2   z2   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XR2P2 v2   w2   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XR2N2 v2   w2   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------
* Phase 2 advanced set: s2 = nand(x2, v2), t2 = not s2
* ------------------------------------------------------------------
* as phase 1
XS2P1 s2   x2   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XS2P2 s2   v2   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XS2N1 s2   x2   s2m  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XS2N2 s2m  v2   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XT2P  t2   s2   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XT2N  t2   s2   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------
* Phase 2 drivers
* ------------------------------------------------------------------
* as phase 1
XO2P  p2   w2   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XO2N  p2   w2   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XO2BP p2b  v2   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XO2BN p2b  v2   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XO2AP p2a  s2   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XO2AN p2a  s2   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XO2CP p2ab t2   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XO2CN p2ab t2   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------
Cwp1   p1   vss 5f
Cwp1b  p1b  vss 5f
Cwp1a  p1a  vss 5f
Cwp1ab p1ab vss 5f
Cwp2   p2   vss 5f
Cwp2b  p2b  vss 5f
Cwp2a  p2a  vss 5f
Cwp2ab p2ab vss 5f

.ends daysine_clkgen
