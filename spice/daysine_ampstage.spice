* ==================================================================
* daysine_ampstage.spice  Amplitude stage with output hold
* ==================================================================
.include daysine_ota2.spice
.include daysine_gates.spice

* ------------------------------------------------------------------
* Unit capacitor Cu2 and bundles
* ------------------------------------------------------------------
.subckt daysine_cu2 top bot
* 12 um x 12 um, about 297 fF: sampling noise of CS, CF and CH
XC top bot sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends daysine_cu2

.subckt daysine_cu2_2 top bot
X1 top bot daysine_cu2
X2 top bot daysine_cu2
.ends daysine_cu2_2

.subckt daysine_cu2_4 top bot
X1 top bot daysine_cu2_2
X2 top bot daysine_cu2_2
.ends daysine_cu2_4

* ------------------------------------------------------------------
* Amplitude stage
* ------------------------------------------------------------------
* CS samples v1 in p2 and dumps into CF in p1. CH samples the output
* in p1 and closes the loop alone in p2, so the output never returns
* to vcm. The pins follow OTA2 only in p2: in the first ns of p1 the
* discharged CF pulls the OTA2 output towards vcm before the loop
* recovers, and the pins hold their level on the load meanwhile.
.subckt daysine_ampstage v1p v1n vcm outp outn g1 g2 g4 hold mute ib
+ p1 p1b p1a p1ab p2 p2b p2a p2ab pd pdb vdda vss

* OTA2, inverting on each half
XOTA yp yn zp zn vcm ib p1 p1b p2 p2b hold holdb pd pdb vdda vss daysine_ota2

* OTA2's input common mode: every plate that faces its inputs resets to vcmi
XVCI vcm vcmi ib vdda vss daysine_vcmi

* phase and mode decode
XIHB   hold holdb       vdda vss daysine_inv
XP1HB  p1   hold  p1hb  vdda vss daysine_nor2
XP1R   p1b  hold  p1r   vdda vss daysine_nor2
XP1RB  p1r  p1rb        vdda vss daysine_inv
XP2H   p2b  hold  p2h   vdda vss daysine_nor2
XP2AHB p2a  hold  p2ahb vdda vss daysine_nor2
XCVH   p2b  holdb cvh   vdda vss daysine_nand2
XCVHB  cvh  cvhb        vdda vss daysine_inv
* CH leaves vcm on p1a, before CF and CS let go of the loop
XHV    p1ab holdb hv    vdda vss daysine_nand2
XHVB   hv   hvb         vdda vss daysine_inv

* pin control: mute keeps the pins clamped to vcm after hold falls,
* until the first level is ready
XMUB   mute muteb       vdda vss daysine_inv
XCLG   holdb muteb clg  vdda vss daysine_nand2
XP2HI  p2h  p2hi        vdda vss daysine_inv
XP2HM  p2hi mute  p2hm  vdda vss daysine_nor2

* output gate, closed 40 to 100 ns into p2 and opened with p2
* OTA2 has no feedback in the non-overlap gap, and switch charge on
* its input throws the output about 40 mV off for 30 ns at the start
* of p2. The pins stay on their held level until the loop through CH
* has settled, and let go at once when p2 ends.
* weak pull-down, L = 12 um into 297 fF for the delay
XMDN   odl  p2hm vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=12   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP   odl  p2hm vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDL   odl  vss  daysine_cu2
XODL   odl  odok        vdda vss daysine_inv
XOGB   p2hm odok  ogb   vdda vss daysine_nand2
XOG    ogb  og          vdda vss daysine_inv

* CS group decode: C1 samples v1 in p2, C2 opens first on p2a
XC1SB1 g1 p2h  c1sb1  vdda vss daysine_nand2
XC1S1  c1sb1 c1s1    vdda vss daysine_inv
XC1V1  g1 p1hb c1v1   vdda vss daysine_nand2
XC1V1B c1v1 c1v1b     vdda vss daysine_inv
XC2V1  g1 p2ahb c2v1  vdda vss daysine_nand2
XC2YB1 g1 p1r  c2yb1  vdda vss daysine_nand2
XC2Y1  c2yb1 c2y1    vdda vss daysine_inv
XC1SB2 g2 p2h  c1sb2  vdda vss daysine_nand2
XC1S2  c1sb2 c1s2    vdda vss daysine_inv
XC1V2  g2 p1hb c1v2   vdda vss daysine_nand2
XC1V2B c1v2 c1v2b     vdda vss daysine_inv
XC2V2  g2 p2ahb c2v2  vdda vss daysine_nand2
XC2YB2 g2 p1r  c2yb2  vdda vss daysine_nand2
XC2Y2  c2yb2 c2y2    vdda vss daysine_inv
XC1SB4 g4 p2h  c1sb4  vdda vss daysine_nand2
XC1S4  c1sb4 c1s4    vdda vss daysine_inv
XC1V4  g4 p1hb c1v4   vdda vss daysine_nand2
XC1V4B c1v4 c1v4b     vdda vss daysine_inv
XC2V4  g4 p2ahb c2v4  vdda vss daysine_nand2
XC2YB4 g4 p1r  c2yb4  vdda vss daysine_nand2
XC2Y4  c2yb4 c2y4    vdda vss daysine_inv

* sampling groups of 1, 2 and 4 units, top plate towards OTA2;
* switches scale with the group, 0.5 um of lvt per unit
* The bottom plate samples v1 through a transmission gate with an lvt
* PMOS, because with a standard one the gate reaches 260 kOhm a unit
* near 1.0 V at ss, -40 C and 1.7 V. A level there had not settled by
* the end of p2 and came out 0.4 % low.
* The top plate joins OTA2 through a transmission gate with 1 um of lvt
* PMOS per unit, because the bottom-plate step at the start of p1 throws
* the top plate of one half up to 1.18 V, where the lvt NMOS alone is
* weak at ss, -40 C. Its charge then reached the summing node with a
* 100 ns tail that code 7 had not settled by the end of p1.
* CS group g1
XCS1p    c21p c11p daysine_cu2
XMS1pn   c11p  c1s1  v1p   vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS1pp   c11p  c1sb1 v1p   vdda  sky130_fd_pr__pfet_01v8_lvt w=1.0  l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV1p    c11p  c1v1  vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMV1px   c11p  c1v1b vcm   vdda  sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW1p    c21p  c2v1  vcmi   vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMY1p    c21p  c2y1  yp    vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMY1px   c21p  c2yb1 yp    vdda  sky130_fd_pr__pfet_01v8_lvt w=1.0  l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS1n    c21n c11n daysine_cu2
XMS1nn   c11n  c1s1  v1n   vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS1np   c11n  c1sb1 v1n   vdda  sky130_fd_pr__pfet_01v8_lvt w=1.0  l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV1n    c11n  c1v1  vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMV1nx   c11n  c1v1b vcm   vdda  sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW1n    c21n  c2v1  vcmi   vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMY1n    c21n  c2y1  yn    vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMY1nx   c21n  c2yb1 yn    vdda  sky130_fd_pr__pfet_01v8_lvt w=1.0  l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CS group g2
XCS2p    c22p c12p daysine_cu2_2
XMS2pn   c12p  c1s2  v1p   vss   sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2pp   c12p  c1sb2 v1p   vdda  sky130_fd_pr__pfet_01v8_lvt w=2.0  l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMV2p    c12p  c1v2  vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV2px   c12p  c1v2b vcm   vdda  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW2p    c22p  c2v2  vcmi   vss   sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMY2p    c22p  c2y2  yp    vss   sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMY2px   c22p  c2yb2 yp    vdda  sky130_fd_pr__pfet_01v8_lvt w=2.0  l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS2n    c22n c12n daysine_cu2_2
XMS2nn   c12n  c1s2  v1n   vss   sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2np   c12n  c1sb2 v1n   vdda  sky130_fd_pr__pfet_01v8_lvt w=2.0  l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMV2n    c12n  c1v2  vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV2nx   c12n  c1v2b vcm   vdda  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW2n    c22n  c2v2  vcmi   vss   sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMY2n    c22n  c2y2  yn    vss   sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMY2nx   c22n  c2yb2 yn    vdda  sky130_fd_pr__pfet_01v8_lvt w=2.0  l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CS group g4
XCS4p    c24p c14p daysine_cu2_4
XMS4pn   c14p  c1s4  v1p   vss   sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4pp   c14p  c1sb4 v1p   vdda  sky130_fd_pr__pfet_01v8_lvt w=4.0  l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV4p    c14p  c1v4  vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMV4px   c14p  c1v4b vcm   vdda  sky130_fd_pr__pfet_01v8     w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW4p    c24p  c2v4  vcmi   vss   sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMY4p    c24p  c2y4  yp    vss   sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMY4px   c24p  c2yb4 yp    vdda  sky130_fd_pr__pfet_01v8_lvt w=4.0  l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS4n    c24n c14n daysine_cu2_4
XMS4nn   c14n  c1s4  v1n   vss   sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4np   c14n  c1sb4 v1n   vdda  sky130_fd_pr__pfet_01v8_lvt w=4.0  l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV4n    c14n  c1v4  vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMV4nx   c14n  c1v4b vcm   vdda  sky130_fd_pr__pfet_01v8     w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW4n    c24n  c2v4  vcmi   vss   sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMY4n    c24n  c2y4  yn    vss   sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMY4nx   c24n  c2yb4 yn    vdda  sky130_fd_pr__pfet_01v8_lvt w=4.0  l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CF, 4 units: feedback in p1, top plate at vcmi and bottom plate at
* vcm in p2
* 2 um lvt in the loop, about 11 ns with 1.19 pF at ss, -40 C. Both
* plates return through transmission gates, because the bottom plate's
* step from the output to vcm throws the top plate up to 0.55 V above
* its level, where the lvt NMOS alone was nearly off at ss, -40 C with
* the top plate at vcm, and left 70 mV on CF at the end of p2.
* The bottom-plate gate to the output is 4 um of lvt NMOS and 8 um of lvt
* PMOS. With 2 um and a standard PMOS it had tens of kOhm near 1.0 V at
* ss, -40 C, and the common-mode current that still flows through CF at
* the end of p1 dropped 3.6 mV across it on the high half only: a gain
* error of 0.9 % at code 2 (failure note 55).
XCFp     f1p f2p daysine_cu2_4
XMF1p    f1p   p1r   yp    vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1Vp   f1p   cvh   vcmi   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF1Vpx  f1p   cvhb  vcmi   vdda  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2pn   f2p   p1r   zp    vss   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF2pp   f2p   p1rb  zp    vdda  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF2Vp   f2p   cvh   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2Vpx  f2p   cvhb  vcm   vdda  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCFn     f1n f2n daysine_cu2_4
XMF1n    f1n   p1r   yn    vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1Vn   f1n   cvh   vcmi   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF1Vnx  f1n   cvhb  vcmi   vdda  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2nn   f2n   p1r   zn    vss   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF2np   f2n   p1rb  zn    vdda  sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF2Vn   f2n   cvh   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2Vnx  f2n   cvhb  vcm   vdda  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CH, 4 units: output to vcmi in p1, OTA2 input to output in p2
* 2 um lvt, about 11 ns with 1.19 pF at ss, -40 C. The top plate
* returns to vcmi through a transmission gate, because the output step
* throws it up as it does the CF top plate.
XCHp     h1p zp daysine_cu2_4
XMH1Vp   h1p   hv    vcmi   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1Vpx  h1p   hvb   vcmi   vdda  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH1Yp   h1p   p2h   yp    vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCHn     h1n zn daysine_cu2_4
XMH1Vn   h1n   hv    vcmi   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1Vnx  h1n   hvb   vcmi   vdda  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH1Yn   h1n   p2h   yn    vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA2 inputs to vcmi during hold, while OTA2 holds its outputs at vcm;
* 2 um lvt settles within a wake cycle
XMRp     yp    hold  vcmi    vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRn     yn    hold  vcmi    vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output gates, 2/2 um against the 1 pF load
* The PMOS is lvt, because with a standard one the gate reaches 64 kOhm
* near 1.0 V at ss, -40 C and 1.7 V, where both halves are nearly off.
* A pin stepping up to a code 2 level was then up to 2 mV short when
* the levels are read. The lvt PMOS is only 2 um wide, because its
* channel charge kicks the held pins when p2 ends.
XMOpn    zp    og    outp  vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOpp    zp    ogb   outp  vdda  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOnn    zn    og    outn  vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOnp    zn    ogb   outn  vdda  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output clamp to vcm while hold or mute is high
* Four 2 um fingers, so that the clamped pins follow the vcm dip of the
* first transfer within about 1 ns.
XMKp     outp  clg   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMKn     outn  clg   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4

* wire and bottom-plate estimates: 10 fF per Cu2 bottom plate, and
* OTA2's own pin wiring on y and z. OTA2's inner nets and vcmi carry
* their estimates in daysine_ota2.spice.
Cwyp   yp   vss 35f
Cwyn   yn   vss 35f
Cwzp   zp   vss 90f
Cwzn   zn   vss 90f
Cwoutp outp vss 20f
Cwoutn outn vss 20f
Cwv1p  v1p  vss 30f
Cwv1n  v1n  vss 30f
Cwc11p c11p vss 10f
Cwc11n c11n vss 10f
Cwc12p c12p vss 20f
Cwc12n c12n vss 20f
Cwc14p c14p vss 40f
Cwc14n c14n vss 40f
Cwf2p  f2p  vss 40f
Cwf2n  f2n  vss 40f
.ends daysine_ampstage
