* ==================================================================
* daysine_ota.spice  Recycling folded-cascode OTA with switched-capacitor CMFB
* ==================================================================

.subckt daysine_ota inp inn outp outn vcm ibias p1 p1b p2 p2b hold holdb pd pdb vdda vss

* ------------------------------------------------------------------
* Bias branches
* ------------------------------------------------------------------

* ibias diode and its copies
XMB0   ibias ibias vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   mult=2 m=2 $ two units, long for mirror accuracy
XMB1   vbp   ibias vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   mult=2 m=2 $ 1 uA, so that vbp settles within 1 us of wake
XMB2   vbpc  ibias vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   mult=2 m=2 $ 1 uA, for the same reason
XMB3   vrep  ibias vss   vss  sky130_fd_pr__nfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   mult=2 m=2 $ two units, 1 uA

* PMOS master, cascoded so that it sees the load drain voltage
XMP0   pbs   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=2 m=2 $ tail units, 0.5 uA each
XMP0C  vbp   vbpc  pbs   vdda sky130_fd_pr__pfet_01v8     w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=2 m=2 $ cascode finger density

* PMOS cascode gate
XMPC   vbpc  vbpc  vdda  vdda sky130_fd_pr__pfet_01v8     w=1     l=2.5   ad=0.29   as=0.29   pd=2.58   ps=2.58   mult=2 m=2 $ long diode sets 140 to 200 mV across the loads

* NMOS cascode gate
XMP2   vbnc  vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58              $ tail unit, 0.5 uA
XMNC   vbnc  vbnc  vss   vss  sky130_fd_pr__nfet_01v8     w=0.6   l=7     ad=0.174  as=0.174  pd=1.78   ps=1.78              $ long diode sets 140 to 180 mV across the mirror outputs

* control-voltage replica, two cascoded load fingers at 1 uA
XMR    rps   vrep  vdda  vdda sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=2 m=2 $ load finger density
XMRC   vrep  vbpc  rps   vdda sky130_fd_pr__pfet_01v8     w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=2 m=2 $ cascode finger density

* ------------------------------------------------------------------
* Core
* ------------------------------------------------------------------

* tail, 13 uA
XMT    tail  vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=26 m=26 $ tail units, sets gm and slew

* The input pair is split in quarters. The a quarters feed 1:4 mirrors whose
* outputs sink at the opposite fold node, which doubles the transconductance
* and raises the slew current for the same supply current.
* input quarters, 4 fingers each
XMIPA  xp    inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58   mult=4 m=4 $ lvt and short, 0.27 V left for the tail at the slow corner
XMIPB  foldp inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58   mult=4 m=4
XMINA  xn    inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58   mult=4 m=4
XMINB  foldn inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58   mult=4 m=4

* recycling mirrors
XM3P   xp    xp    vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=2 m=2 $ L = 1 um trades mirror accuracy against the mirror pole
XM4P   foldn xp    vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=8 m=8 $ same finger as the diode
XM3N   xn    xn    vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=2 m=2
XM4N   foldp xn    vss   vss  sky130_fd_pr__nfet_01v8     w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=8 m=8

* NMOS cascodes, 6.5 uA
XMCP   outp  vbnc  foldp vss  sky130_fd_pr__nfet_01v8     w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13 $ 0.5 uA fingers, wide for a low gate-source voltage
XMCN   outn  vbnc  foldn vss  sky130_fd_pr__nfet_01v8     w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13

* PMOS loads, 6.5 uA, under common-mode control
XMLP   lsp   vctl  vdda  vdda sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13 $ 0.5 uA finger, short for little gate load on vctl
XMLN   lsn   vctl  vdda  vdda sky130_fd_pr__pfet_01v8     w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   mult=13 m=13

* PMOS cascodes
XMKP   outp  vbpc  lsp   vdda sky130_fd_pr__pfet_01v8     w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=13 m=13 $ one per load finger
XMKN   outn  vbpc  lsn   vdda sky130_fd_pr__pfet_01v8     w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=13 m=13

* ------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* ------------------------------------------------------------------

* sensing capacitors
XCCP1  outp  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCP2  outp  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCP3  outp  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN1  outn  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN2  outn  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN3  outn  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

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
* is high, so every CMFB capacitor carries its operating charge when it falls.
XHP    outp  hold  vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58              $ a few kOhm against the small CM imbalance
XHN    outn  hold  vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XHC    vctl  hold  vrep  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XHCP   vctl  holdb vrep  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------

XDI    ibias pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDXP   xp    pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDXN   xn    pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDNC   vbnc  pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDP    vbp   pdb   vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42              $ long, so that it leaks nothing into vbp
XDPC   vbpc  pdb   vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDR    vrep  pdb   vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XDC    vctl  pdb   vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42

.ends daysine_ota
