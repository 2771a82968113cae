* ==================================================================
* daysine_ota2.spice  Two-stage Miller OTA with switched-capacitor CMFB
* ==================================================================

.subckt daysine_ota2 inp inn outp outn vcm ibias p1 p1b p2 p2b hold holdb pd pdb vdda vss

* ------------------------------------------------------------------
* Bias branches
* ------------------------------------------------------------------

* ibias diode and the PMOS master
XMB0   ibias ibias vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   mult=2 m=2 $ two units, as BIAS expects
XMB1   vbp   ibias vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58              $ half of ibias
XMP0   vbp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58              $ PMOS unit, 0.6 uA at tt

* control-voltage replica, one load unit as a diode
XMB2   vrep  ibias vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58          $ same current as XMB1
XMRP   vrep  vrep  vdda  vdda sky130_fd_pr__pfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58          $ one load unit as a diode

* First-stage common mode. Without a load of its own for the common mode,
* the first stage turns the tail's output conductance into a positive
* common-mode loop through the feedback capacitors, so the sinks follow
* the mean of xp and xn. XMKP and XMKN are driver fingers, and the
* loop holds xp and xn at the drivers' own gate voltage. Its margin is
* set by the pole at vbs, 1.5 pF of sink gates against XMSD: four XMSD
* units double the gm there, and small XMKD and XMKC keep vk light
* (failure note 68).
XMKP   vk    xp    vss   vss  sky130_fd_pr__nfet_01v8     w=1.2   l=1     ad=0.348  as=0.348  pd=2.98   ps=2.98               $ one driver finger
XMKN   vk    xn    vss   vss  sky130_fd_pr__nfet_01v8     w=1.2   l=1     ad=0.348  as=0.348  pd=2.98   ps=2.98
XMKD   vk    vk    vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=1.68  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   mult=2 m=2 $ W/L of 1/4 on a sixth of its gate, so that vk stays light
XMKC   vbs   vk    vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=1.68  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   mult=4 m=4 $ twice XMKD, 2.4 uA into XMSD
XMSD   vbs   vbs   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=16    ad=0.145  as=0.145  pd=1.58   ps=1.58   mult=4 m=4 $ four sink units, twice the gm at vbs of two; 0.4 V overdrive keeps each unit's gm low

* ------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------

* tail, 16.8 uA at tt
XMT    tail  vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=28 m=28 $ half of it slews each Miller cap: code 7 at slow swings 1.2 V a side in p1

* input pair near weak inversion, each on the far side so that inp to outp inverts
XMIP   xn    inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58   mult=4 m=4 $ lvt; inputs at vcmi leave the tail 0.6 V at slow
XMIN   xp    inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58   mult=4 m=4

* sinks, 8.4 uA
XMSP   xp    vbs   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=16    ad=0.145  as=0.145  pd=1.58   ps=1.58   mult=14 m=14 $ long and high overdrive, gm a third of the pair's; 3.5 XMSD units each, so the drivers keep 0.6 uA a finger
XMSN   xn    vbs   vss   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=16    ad=0.145  as=0.145  pd=1.58   ps=1.58   mult=14 m=14

* ------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------

* NMOS drivers
XMDP   outp  xp    vss   vss  sky130_fd_pr__nfet_01v8     w=1.2   l=1     ad=0.348  as=0.348  pd=2.98   ps=2.98   mult=16 m=16 $ L = 1 um lifts xp for the sinks, in saturation at 0.25 V
XMDN   outn  xn    vss   vss  sky130_fd_pr__nfet_01v8     w=1.2   l=1     ad=0.348  as=0.348  pd=2.98   ps=2.98   mult=16 m=16

* PMOS loads, 9.6 uA, half under common-mode control. The fixed
* part follows its side's driver gate through XCGP and XCGN, so that an
* output rises with more than the quiescent current.
XMLP   outp  gp    vdda  vdda sky130_fd_pr__pfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=8 m=8 $ in saturation at 0.25 V below vdda
XMLN   outn  gn    vdda  vdda sky130_fd_pr__pfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=8 m=8
XMLCP  outp  vctl  vdda  vdda sky130_fd_pr__pfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=8 m=8 $ half, so that the control node stays light
XMLCN  outn  vctl  vdda  vdda sky130_fd_pr__pfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=8 m=8

* class-AB coupling, about half of each step on xp reaches gp
XCGP   xp    gp    sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                                                  $ about 0.4 pF, large against the load gate and its refresh unit
XCGN   xn    gn    sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Load gate bias. A unit capacitor to vss takes vbp in p1 and shares it
* with gp in p2, which pulls the mean of gp to vbp with a time constant of
* about 15 us. It leaves xp alone, because charge steps on the Miller node
* would reach the output.
XCRP   rpg   vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                                    $ one Cu1, a small step on gp each period
XCRN   rng   vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRP1   rpg   p1    vbp   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XRP2   rpg   p2    gp    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XRN1   rng   p1    vbp   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XRN2   rng   p2    gn    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Miller capacitors with nulling resistors
XRZP   xp    zcp   vss  sky130_fd_pr__res_high_po w=0.35 l=14                                                            $ 40 squares, about twice 1/gm of the drivers: a left half-plane zero, 81 deg in hold at fast
XRZN   xn    zcn   vss  sky130_fd_pr__res_high_po w=0.35 l=14
XCCP   zcp   outp  sky130_fd_pr__cap_mim_m3_1 w=24 l=24                                                                  $ about 1.2 pF, sets the unity-gain frequency with the pair and the slew rate with the tail
XCCN   zcn   outn  sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* ------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* ------------------------------------------------------------------

* Control node capacitor to vdda, 12 Cu1. With the tail at 16.8 uA the
* common-mode loop crossed at 1.6 MHz with 41 deg at fast; this divides
* the sensed step and brought it to 1.3 MHz and 52 deg, 55 deg with the
* later nulling resistor, with vdda as the reference of the load gates
* that it drives (failure note 58).
XCV    vctl  vdda  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=12 m=12

* sensing capacitors
XCSP1  outp  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP2  outp  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP3  outp  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP4  outp  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP5  outp  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP6  outp  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN1  outn  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN2  outn  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN3  outn  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN4  outn  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN5  outn  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN6  outn  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* set a, refreshed in p1 and shared in p2
XCAP   atp   ab    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAN   atn   ab    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XSA1   atp   p1    vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42              $ lvt to pass vcm at the slow corner
XSA2   atn   p1    vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSA3   ab    p1    vrep  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSA4   atp   p2    outp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42              $ full output swing needs both halves
XSA5   atp   p2b   outp  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSA6   atn   p2    outn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSA7   atn   p2b   outn  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSA8   ab    p2    vctl  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* set b, refreshed in p2 and shared in p1
XCBP   btp   bb    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCBN   btn   bb    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XSB1   btp   p2    vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSB2   btn   p2    vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSB3   bb    p2    vrep  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSB4   btp   p1    outp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSB5   btp   p1b   outp  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSB6   btn   p1    outn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSB7   btn   p1b   outn  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSB8   bb    p1    vctl  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------
* Hold precharge
* ------------------------------------------------------------------

* Outputs are tied to vcm and the control node to the replica while hold
* is high, and the load gates to vbp, so that every CMFB and bias capacitor
* carries its operating charge when it falls.
XHP    outp  hold  vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XHN    outn  hold  vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XHC    vctl  hold  vrep  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XHCP   vctl  holdb vrep  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XHGP   gp    hold  vbp   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XHGN   gn    hold  vbp   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------

* This OTA is not drawn, so its inner nets carry estimated wiring.
Cwxp   xp    vss  15f
Cwxn   xn    vss  15f
Cwgp   gp    vss  10f
Cwgn   gn    vss  10f
Cwtail tail  vss  20f
Cwvbp  vbp   vss  25f
Cwvctl vctl  vss  15f
Cwvbs  vbs   vss  10f
Cwvk   vk    vss  5f

* ------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------

XDI    ibias pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDS    vbs   pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDXP   xp    pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDXN   xn    pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDP    vbp   pdb   vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42              $ long, so that it leaks nothing into vbp
XDR    vrep  pdb   vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDC    vctl  pdb   vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDGP   gp    pdb   vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDGN   gn    pdb   vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDK    vk    pdb   vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

.ends daysine_ota2

* ==================================================================
* daysine_vcmi  Input common mode of OTA2
* ==================================================================
* The stage's capacitors alone define OTA2's input common mode, and the
* plates that face its inputs are reset to vcmi. At vcm the lvt pair left
* its tail 0.1 to 0.28 V at ss, -40 C and 1.7 V, so the tail current and
* with it the output common mode moved with each phase's input common
* mode, and the common-mode current through the signal-dependent CF
* switch became a gain error of up to 0.9 % (failure note 55). A wide lvt
* follower puts vcmi one gate-source voltage below vcm. With 4 um at
* l = 1 um vcmi was 0.39 V at ff, 85 C and 1.7 V, and the pair, with a
* low gate-source voltage there, had 0.18 V across it and 59 dB of gain
* (failure note 63). It carries only common-mode charge, so its noise
* and offset cancel between the halves.
.subckt daysine_vcmi vcm vcmi ibias vdda vss
XMF    vdda  vcm   vcmi  vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=24 m=24 $ deep weak inversion, 0.33 V below vcm at ff, 85 C: the pair keeps 0.3 V there
XMS    vcmi  ibias vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58              $ half of ibias, off with it in power-down
XC1    vcmi  vss   sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                                                  $ two Cu2 take the reset charge of the plates
XC2    vcmi  vss   sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Cwvcmi vcmi  vss  30f
.ends daysine_vcmi
