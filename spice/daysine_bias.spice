* ==================================================================
* daysine_bias.spice  Cascode beta-multiplier current reference
* ==================================================================

.subckt daysine_bias ib1 ib2 pd pdb vdda vss

* ------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------
* 0.2 uA units, long for mirror accuracy and repeated for matching
XMPA1 sa   vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMPA2 sa   vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMPB1 sb   vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMPB2 sb   vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
* cascodes, one device a branch because their match does not matter
XMPAC a1   vpc  sa   vdda sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMPBC vp   vpc  sb   vdda sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
* 130 fF to vdda, so that a1 rising at start-up lifts the floating vp
* by under 0.1 V through the gate-drain capacitance of the pair
XCVP  vp   vdda sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ------------------------------------------------------------------
* NMOS pair, 1 to 8
* ------------------------------------------------------------------
* The pair runs in weak inversion, so the branch current is about
* n kT ln 8 / R and the OTA input pairs, also in weak inversion, keep
* their gm over temperature. The NMOS side has no cascodes, because
* with them vdda would need two NMOS and one PMOS gate voltage, about
* 1.9 V at ss and -40 C.
* W/L = 2 keeps the single unit near weak inversion at 0.4 uA
XMN1  a1   a1   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMN21 vp   a1   rt   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMN22 vp   a1   rt   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMN23 vp   a1   rt   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMN24 vp   a1   rt   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMN25 vp   a1   rt   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMN26 vp   a1   rt   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMN27 vp   a1   rt   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMN28 vp   a1   rt   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------
* Degeneration
* ------------------------------------------------------------------
* 180 kOhm in six pieces sets 0.4 uA a branch at tt
XR1   rt   r1   vss  sky130_fd_pr__res_high_po   w=0.35 l=29.2
XR2   r1   r2   vss  sky130_fd_pr__res_high_po   w=0.35 l=29.2
XR3   r2   r3   vss  sky130_fd_pr__res_high_po   w=0.35 l=29.2
XR4   r3   r4   vss  sky130_fd_pr__res_high_po   w=0.35 l=29.2
XR5   r4   r5   vss  sky130_fd_pr__res_high_po   w=0.35 l=29.2
XR6   r5   vss  vss  sky130_fd_pr__res_high_po   w=0.35 l=29.2

* ------------------------------------------------------------------
* PMOS cascode gate
* ------------------------------------------------------------------
* narrow long diode leaves about 0.3 V across the mirror units
XMPD  vpc  vpc  vd   vdda sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42
* opens the diode while vpc is held at vss, and drops 2 mV running
XSPD  vd   pd   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* one NMOS unit, 0.4 uA
XMND  vpc  a1   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------
* seven units for ib1, 1.4 uA: OTA1 must recover within p1 from the
* kick of a polarity reversal, which at ss, -40 C with five units
* left 2.3 mV on its input and 0.29 % of FS on levels 0 and 8
XMO11 so1  vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMO12 so1  vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMO13 so1  vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMO14 so1  vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMO15 so1  vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMO16 so1  vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMO17 so1  vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
* six units for ib2, 1.2 uA
XMO21 so2  vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMO22 so2  vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMO23 so2  vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMO24 so2  vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMO25 so2  vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
XMO26 so2  vp   vdda vdda sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58
* cascodes as wide as their unit count
XMO1C ib1  vpc  so1  vdda sky130_fd_pr__pfet_01v8     w=7    l=1    ad=2.03  as=2.03  pd=14.58 ps=14.58
XMO2C ib2  vpc  so2  vdda sky130_fd_pr__pfet_01v8     w=6    l=1    ad=1.74  as=1.74  pd=12.58 ps=12.58

* ------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------
* xb holds whether the core has conducted since the last power-down.
* pd pulls it to vss, and only the running core, through XMPS, pulls it
* back to vdda. While xb is low XMPI drives a1 through XSI, so the core
* is driven after every release, however short the power-down before
* it, and when vdda ramps with pd low. Once xb is at vdda no current
* flows, and in power-down XSI is off, so XMPI draws nothing.
* long, so that the injection stays at a few uA
XMPI  si   xb   vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42  ps=1.42
* two units take xb to 1.5 V 0.8 to 2.1 us after the core conducts
XMPS  xb   vp   vdda vdda sky130_fd_pr__pfet_01v8     w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58
* 130 fF holds xb near vss while vdda ramps with pd low, against the
* gate of XMPI to vdda (about 14 fF: 0.42 by 4 um at 8.3 fF/um2), which
* would lift it with vdda
XCXB  xb   vss  sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* minimum width, as XMPI sets the injection; on only while running,
* and 0.5 um long for less leakage into a1, clamped in power-down
XSI   si   pdb  a1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------
* minimum hvt pull-up, off and nearly leak-free while running
XSVP  vp   pdb  vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* takes xb below 0.2 V within 0.8 ns of pd, while vp takes 3 to 6 ns to
* come within 0.3 V of vdda, so no pulse that stops the core leaves xb
* high; off while running, it leaves xb at vdda in the operating point
* at every corner
XSXB  xb   pd   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* The cascode gates go to vss in power-down, so that the cascodes stay
* on and the mirror drains follow their loads down. A rising cascode
* gate would lift those floating drains above vdda through its gate
* capacitance. The mirror leaks about 7 nA this way at the fast corner.
* minimum pull-downs
XSVC  vpc  pd   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSA1  a1   pd   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------
Cwvp  vp   vss  5f
Cwvpc vpc  vss  5f
Cwa1  a1   vss  5f
Cwxb  xb   vss  5f
Cwsi  si   vss  5f

.ends daysine_bias
