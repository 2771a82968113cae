ota open-loop figures of both OTAs
* ==================================================================
* ota.sp  Open-loop gain, bandwidth, current and leakage of the OTAs
* ==================================================================

.include ../spice/daysine_ota.spice
.include ../spice/daysine_ota2.spice

* ------------------------------------------------------------------
* Supplies, common mode and bias
* ------------------------------------------------------------------

* each OTA has a supply source of its own, so that idd is its current alone
vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
vsdc   vdc    0  {vdd}
vstr1  vtr1   0  {vdd}
vstr2  vtr2   0  {vdd}
vcmsrc vcmx   0  {vdd/2}
rcm    vcmx   vcm  100

* ibias from BIAS through its pd shifter. The first block stays on and
* feeds the OTA1 gain copy from ib1 and the OTA2 gain copy from ib2. The
* second feeds both transient copies and goes off with pd at 10 us.
rpdon  0      pdon  1k
XLON   pdon   pdao pdabo vddd vdda 0 daysine_lshift
XBON   bo1 bo2 pdao pdabo vdda 0 daysine_bias
vbdc   bo1    ibdc  0
vbdc2  bo2    ibdc2 0
vpdtr  pdtrx  0     pwl(0 0 10u 0 10.002u {vddd})
rpdtr  pdtrx  pdtr  1k
XLTR   pdtr   pdat pdabt vddd vdda 0 daysine_lshift
XBTR   ibtr1 ibtr2 pdat pdabt vdda 0 daysine_bias

* ------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------

* static p1 for the DC and AC copies
vp1s   p1s    0  {vdd}
vp1bs  p1bs   0  0
vp2s   p2s    0  0
vp2bs  p2bs   0  {vdd}
vlow   low    0  0
vhigh  high   0  {vdd}

* 1 MHz phases with 5 ns and 10 ns gaps and 1 ns edges through 500 Ohm,
* for the transient copy: hold until 1 us, clocks stop and pd rises at 10 us
vp1r   p1r    0  pulse({vdd} 0 489n 1n 1n 509n 1000n)
vp2r   p2r    0  pulse(0 {vdd} 495n 1n 1n 488n 1000n)
vrun   run    0  pwl(0 1 10u 1 10.001u 0)
bp1    p1x    0  v = v(p1r) * v(run)
bp1b   p1bx   0  v = {vdd} - v(p1r) * v(run)
bp2    p2x    0  v = v(p2r) * v(run)
bp2b   p2bx   0  v = {vdd} - v(p2r) * v(run)
vhold  holdx  0  pwl(0 {vdd} 1u {vdd} 1.001u 0 10u 0 10.001u {vdd})
vholdb holdbx 0  pwl(0 0 1u 0 1.001u {vdd} 10u {vdd} 10.001u 0)
vpd    pdx    0  pwl(0 0 10u 0 10.001u {vdd})
vpdb   pdbx   0  pwl(0 {vdd} 10u {vdd} 10.001u 0)
rp1    p1x    p1    500
rp1b   p1bx   p1b   500
rp2    p2x    p2    500
rp2b   p2bx   p2b   500
rhold  holdx  hold  500
rholdb holdbx holdb 500
rpd    pdx    pd    500
rpdb   pdbx   pdb   500

* ------------------------------------------------------------------
* Gain copy: resistive feedback sets the output, gain read at the pins
* ------------------------------------------------------------------

* The inverting 1 GOhm network places the outputs at each swing point,
* and the open-loop gain is the ratio of the output to the input voltage
* across the OTA pins in the .ac that follows, whatever the feedback. The
* network loads each output with 2 GOhm, which costs under 0.1 dB.
vid    id     0  dc 0 ac 1
eip    gip    vcm  id 0  0.5
ein    gin    vcm  id 0  -0.5
rgip   gip    dip  1g
rgin   gin    din  1g
rfbp   dop    dip  1g
rfbn   don    din  1g
XOL    dip din dop don vcm ibdc p1s p1bs p2s p2bs low high low high vdc 0 daysine_ota
cdlp   dop    0  3p
cdln   don    0  3p

* The switched-capacitor CMFB has no DC operating point of its own. In
* its steady state the control node sits at the replica plus the output
* common-mode error, so a behavioural source sets exactly that through
* 1 GOhm. This is a bench-only stand-in, too weak to matter above 1 kHz,
* and the sense capacitors carry the common mode at the crossover.
bcdc   sdc    0  v = v(xol.vrep) + (v(dop) + v(don))/2 - v(vcm)
rcdc   sdc    xol.vctl  1g

* OTA2 gain copy, in the same network. Its two stages turn the tail's
* output conductance into a positive common-mode loop through the 1 GOhm
* network, and at the slow corner the operating point then settles with
* both outputs at vdda. The drive sources therefore hold the input common
* mode at vcm, which the stage's capacitors do in the macro, and leave the
* differential drive as above.
bip2   gip2   0  v = 2*v(vcm) - (v(dop2) + v(don2))/2 + 0.5*v(id)
bin2   gin2   0  v = 2*v(vcm) - (v(dop2) + v(don2))/2 - 0.5*v(id)
rgip2  gip2   dip2  1g
rgin2  gin2   din2  1g
rfbp2  dop2   dip2  1g
rfbn2  don2   din2  1g
XOL2   dip2 din2 dop2 don2 vcm ibdc2 p1s p1bs p2s p2bs low high low high vdc 0 daysine_ota2
cdlp2  dop2   0  3p
cdln2  don2   0  3p
bcdc2  sdc2   0  v = v(xol2.vrep) + (v(dop2) + v(don2))/2 - v(vcm)
rcdc2  sdc2   xol2.vctl  1g
* The same for its load gates, whose switched-capacitor bias has no DC path
* in a static phase: each sits at vbp, the mean that the bias gives.
bgdp2  gdp2   0  v = v(xol2.vbp)
bgdn2  gdn2   0  v = v(xol2.vbp)
rgdp2  gdp2   xol2.gp  1g
rgdn2  gdn2   xol2.gn  1g

* Newton does not find this copy's operating point at ss and -40 C with
* 0.3 V a side unless each operating point starts from the balanced state.
.nodeset v(dop2)={vdd/2} v(don2)={vdd/2} v(dip2)={vdd/2} v(din2)={vdd/2} v(xol2.tail)={vdd/2+0.6}
+ v(xol2.xp)=0.65 v(xol2.xn)=0.65 v(xol2.vctl)={vdd-1.05} v(xol2.gp)={vdd-1.05} v(xol2.gn)={vdd-1.05}
+ v(xol2.vbs)=0.9 v(xol2.vk)={vdd-1.2}

* ------------------------------------------------------------------
* Transient copy: unity gain, real CMFB, then power-down
* ------------------------------------------------------------------

XTR1   t1p t1n t1p t1n vcm ibtr1 p1 p1b p2 p2b hold holdb pd pdb vtr1 0 daysine_ota
ct1p   t1p    0  3p
ct1n   t1n    0  3p
XTR2   t2p t2n t2p t2n vcm ibtr2 p1 p1b p2 p2b hold holdb pd pdb vtr2 0 daysine_ota2
ct2p   t2p    0  3p
ct2n   t2n    0  3p

* ------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------

.control
set num_threads=1

* bias currents of the gain copies at their operating point
op
let ib1_ua = 1e6 * i(vbdc)
let ib2_ua = 1e6 * i(vbdc2)
print ib1_ua ib2_ua

* DC gain at vcm, at 0.3 V and 0.6 V a side, and at the swing edge
* (0.65 V a side, 0.2 V and 1.5 V at vdda = 1.7 V)
ac lin 1 10 10
let gain = mag(v(dop) - v(don)) / mag(v(dip) - v(din))
let gain2 = mag(v(dop2) - v(don2)) / mag(v(dip2) - v(din2))
set ota2_gain_vcm = "$&gain2"
set gain_vcm = "$&gain"
alter vid dc = -0.6
ac lin 1 10 10
let gain = mag(v(dop) - v(don)) / mag(v(dip) - v(din))
let gain2 = mag(v(dop2) - v(don2)) / mag(v(dip2) - v(din2))
set ota2_gain_p03 = "$&gain2"
set gain_p03 = "$&gain"
alter vid dc = 0.6
ac lin 1 10 10
let gain = mag(v(dop) - v(don)) / mag(v(dip) - v(din))
let gain2 = mag(v(dop2) - v(don2)) / mag(v(dip2) - v(din2))
set ota2_gain_n03 = "$&gain2"
set gain_n03 = "$&gain"
alter vid dc = -1.2
ac lin 1 10 10
let gain = mag(v(dop) - v(don)) / mag(v(dip) - v(din))
let gain2 = mag(v(dop2) - v(don2)) / mag(v(dip2) - v(din2))
set ota2_gain_p06 = "$&gain2"
set gain_p06 = "$&gain"
alter vid dc = 1.2
ac lin 1 10 10
let gain = mag(v(dop) - v(don)) / mag(v(dip) - v(din))
let gain2 = mag(v(dop2) - v(don2)) / mag(v(dip2) - v(din2))
set ota2_gain_n06 = "$&gain2"
set gain_n06 = "$&gain"
alter vid dc = -1.3
ac lin 1 10 10
let gain = mag(v(dop) - v(don)) / mag(v(dip) - v(din))
let gain2 = mag(v(dop2) - v(don2)) / mag(v(dip2) - v(din2))
set ota2_gain_p065 = "$&gain2"
set gain_p065 = "$&gain"
alter vid dc = 1.3
ac lin 1 10 10
let gain = mag(v(dop) - v(don)) / mag(v(dip) - v(din))
let gain2 = mag(v(dop2) - v(don2)) / mag(v(dip2) - v(din2))
set ota2_gain_n065 = "$&gain2"
set gain_n065 = "$&gain"
let gain_db = db($gain_vcm)
let gain_swing_db = db(min(min($gain_p03, $gain_n03), min($gain_p06, $gain_n06)))
let gain_p03_db = db($gain_p03)
let gain_n03_db = db($gain_n03)
let gain_p06_db = db($gain_p06)
let gain_n06_db = db($gain_n06)
let gain_edge_db = db(min($gain_p065, $gain_n065))
print gain_db gain_swing_db gain_p03_db gain_n03_db gain_p06_db gain_n06_db gain_edge_db
let ota2_gain_db = db($ota2_gain_vcm)
let ota2_gain_swing_db = db(min(min($ota2_gain_p03, $ota2_gain_n03), min($ota2_gain_p06, $ota2_gain_n06)))
let ota2_gain_p06_db = db($ota2_gain_p06)
let ota2_gain_n06_db = db($ota2_gain_n06)
let ota2_gain_edge_db = db(min($ota2_gain_p065, $ota2_gain_n065))
print ota2_gain_db ota2_gain_swing_db ota2_gain_p06_db ota2_gain_n06_db ota2_gain_edge_db

* unity-gain frequency at vcm, 3 pF a side
alter vid dc = 0
ac dec 40 10k 1g
let aol = (v(dop) - v(don)) / (v(dip) - v(din))
let phase = 180 / pi * cph(-aol)
meas ac ugf find frequency when vdb(aol)=0
meas ac ugf_phase find phase when vdb(aol)=0
let ugf_mhz = ugf / 1e6
let ugf_margin_deg = 180 + ugf_phase
print ugf_mhz ugf_margin_deg
let aol2 = (v(dop2) - v(don2)) / (v(dip2) - v(din2))
let phase2 = 180 / pi * cph(-aol2)
meas ac ota2_ugf find frequency when vdb(aol2)=0
meas ac ota2_ugf_phase find phase2 when vdb(aol2)=0
let ota2_ugf_mhz = ota2_ugf / 1e6
let ota2_ugf_margin_deg = 180 + ota2_ugf_phase
print ota2_ugf_mhz ota2_ugf_margin_deg

* supply current of OTA1 and OTA2 at their BIAS currents, then leakage
* in power-down
tran 10n 13u
meas tran idd1 avg i(vstr1) from=8u to=10u
meas tran idd2 avg i(vstr2) from=8u to=10u
meas tran leak1 avg i(vstr1) from=12u to=13u
meas tran leak2 avg i(vstr2) from=12u to=13u
let idd_ota1_ua = -idd1 * 1e6
let idd_ota2_ua = -idd2 * 1e6
print idd_ota1_ua idd_ota2_ua
let pd_leak_na = -max(leak1, leak2) * 1e9
let ota2_pd_leak_na = -leak2 * 1e9
print pd_leak_na ota2_pd_leak_na
.endc

.end
