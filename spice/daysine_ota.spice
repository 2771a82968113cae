* ==================================================================
* daysine_ota.spice  Folded-cascode OTA with switched-capacitor CMFB
* ==================================================================

.subckt daysine_ota inp inn outp outn vcm ibias p1 p1b p2 p2b hold holdb pd pdb vdda vss

* ------------------------------------------------------------------
* Bias branches
* ------------------------------------------------------------------

* ibias diode and its 0.5 uA copies
XMB0   ibias ibias vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58   mult=2 m=2 $ long for mirror accuracy, two units at 1 uA
XMB1   vbp   ibias vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58             $ one unit, 0.5 uA
XMB2   vbpc  ibias vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58  ps=2.58             $ one unit, 0.5 uA

* PMOS master, cascoded so that it sees the load drain voltage
XMP0   pbs   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58            $ PMOS unit, 0.125 uA/um for a low saturation voltage
XMP0C  vbp   vbpc  pbs   vdda sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58             $ copy of one cascode finger

* PMOS cascode gate
XMPC   vbpc  vbpc  vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=2.5  ad=0.29  as=0.29  pd=2.58  ps=2.58             $ long diode sets about 150 mV across the loads

* NMOS cascode gate
XMP2   vbnc  vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58            $ one PMOS unit, 0.5 uA
XMNC   vbnc  vbnc  vss   vss  sky130_fd_pr__nfet_01v8     w=0.6  l=7    ad=0.174 as=0.174 pd=1.78  ps=1.78             $ long diode sets about 150 mV across the sinks

* control-voltage replica, a cascoded sink finger at 1 uA
XMP3   vrep  vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58  mult=2 m=2 $ two PMOS units, 1 uA
XMRC   vrep  vbnc  rpc   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   mult=2 m=2 $ cascode density
XMR    rpc   vrep  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58            $ one sink finger

* ------------------------------------------------------------------
* Core
* ------------------------------------------------------------------

* tail, 16 uA
XMT    tail  vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58  mult=32 m=32 $ PMOS units, sets gm and slew

* input pair, 5 fingers a side
XMIP1  foldp inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58            $ lvt and short for tail headroom at vcm = 0.85 V
XMIP2  foldp inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMIP3  foldp inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMIP4  foldp inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMIP5  foldp inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMIN1  foldn inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMIN2  foldn inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMIN3  foldn inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMIN4  foldn inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
XMIN5  foldn inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10   l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58

* sinks under common-mode control, 14 uA a side
XMSP1  foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58            $ 0.5 uA/um, about 100 mV saturation
XMSP2  foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSP3  foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSP4  foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSP5  foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSP6  foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSP7  foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSP8  foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSP9  foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSP10 foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSP11 foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSP12 foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSP13 foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSP14 foldp vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN1  foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN2  foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN3  foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN4  foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN5  foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN6  foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN7  foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN8  foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN9  foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN10 foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN11 foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN12 foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN13 foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSN14 foldn vctl  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58

* NMOS cascodes, 6 uA
XMCP   outp  vbnc  foldp vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   mult=12 m=12 $ wide for a low gate-source voltage
XMCN   outn  vbnc  foldn vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   mult=12 m=12

* PMOS loads, 6 uA
XMLP1  lsp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58            $ PMOS unit
XMLP2  lsp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLP3  lsp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLP4  lsp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLP5  lsp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLP6  lsp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLP7  lsp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLP8  lsp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLP9  lsp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLP10 lsp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLP11 lsp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLP12 lsp   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLN1  lsn   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLN2  lsn   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLN3  lsn   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLN4  lsn   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLN5  lsn   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLN6  lsn   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLN7  lsn   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLN8  lsn   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLN9  lsn   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLN10 lsn   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLN11 lsn   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMLN12 lsn   vbp   vdda  vdda sky130_fd_pr__pfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58

* PMOS cascodes
XMKP   outp  vbpc  lsp   vdda sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58   mult=12 m=12 $ one per load unit
XMKN   outn  vbpc  lsn   vdda sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58   mult=12 m=12

* ------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* ------------------------------------------------------------------

* sensing capacitors
XCCP1  outp  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCP2  outp  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN1  outn  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN2  outn  vctl  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* set a, refreshed in p1 and shared in p2
XCAP   atp   ab    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCAN   atn   ab    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XSA1   atp   p1    vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42             $ lvt to pass vcm at the slow corner
XSA2   atn   p1    vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XSA3   ab    p1    vrep  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XSA4   atp   p2    outp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42             $ full output swing needs both halves
XSA5   atp   p2b   outp  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XSA6   atn   p2    outn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XSA7   atn   p2b   outn  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XSA8   ab    p2    vctl  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42

* set b, refreshed in p2 and shared in p1
XCBP   btp   bb    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCBN   btn   bb    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XSB1   btp   p2    vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XSB2   btn   p2    vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XSB3   bb    p2    vrep  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XSB4   btp   p1    outp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XSB5   btp   p1b   outp  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XSB6   btn   p1    outn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XSB7   btn   p1b   outn  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XSB8   bb    p1    vctl  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42

* ------------------------------------------------------------------
* Hold precharge
* ------------------------------------------------------------------

* Outputs are tied to vcm and the control node to the replica while hold
* is high, so every CMFB capacitor carries its operating charge when it falls.
XHP    outp  hold  vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58             $ a few kOhm against the small CM imbalance
XHN    outn  hold  vcm   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XHC    vctl  hold  vrep  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42

* ------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------

XDI    ibias pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XDP    vbp   pdb   vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218as=0.1218pd=1.42  ps=1.42             $ long, so that it leaks nothing into vbp
XDPC   vbpc  pdb   vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218as=0.1218pd=1.42  ps=1.42             $ long, so that it leaks nothing into vbpc
XDNC   vbnc  pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XDR    vrep  pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42
XDC    vctl  pd    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218as=0.1218pd=1.42  ps=1.42

* ------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------

CWOP   outp  vss   10f
CWON   outn  vss   10f
CWIP   inp   vss   5f
CWIN   inn   vss   5f
CWFP   foldp vss   5f
CWFN   foldn vss   5f
CWT    tail  vss   5f
CWC    vctl  vss   5f

.ends daysine_ota
