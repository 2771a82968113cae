ota open-loop figures
* ==================================================================
* ota.sp  Open-loop gain, bandwidth, current and leakage of the OTA
* ==================================================================

.include ../spice/daysine_ota.spice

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
* feeds the gain copy from ib1, the OTA1 current, and a copy of the OTA2
* input diode from ib2. The second feeds both transient copies and goes
* off with pd at 10 us.
rpdon  0      pdon  1k
XLON   pdon   pdao pdabo vddd vdda 0 daysine_lshift
XBON   bo1 bo2 pdao pdabo vdda 0 daysine_bias
vbdc   bo1    ibdc  0
XDON   bo2    bo2   0  0  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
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

* ------------------------------------------------------------------
* Transient copy: unity gain, real CMFB, then power-down
* ------------------------------------------------------------------

XTR1   t1p t1n t1p t1n vcm ibtr1 p1 p1b p2 p2b hold holdb pd pdb vtr1 0 daysine_ota
ct1p   t1p    0  3p
ct1n   t1n    0  3p
XTR2   t2p t2n t2p t2n vcm ibtr2 p1 p1b p2 p2b hold holdb pd pdb vtr2 0 daysine_ota
ct2p   t2p    0  3p
ct2n   t2n    0  3p

* ------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------

.control
set num_threads=1

* bias current of the gain copy at its operating point
op
let ib1_ua = 1e6 * i(vbdc)
print ib1_ua

* DC gain at vcm, at 0.4 V a side, and at the swing edge (0.5 V a side,
* 0.35 V and 1.35 V at vdda = 1.7 V)
ac lin 1 10 10
let gain = mag(v(dop) - v(don)) / mag(v(dip) - v(din))
set gain_vcm = "$&gain"
alter vid dc = -0.8
ac lin 1 10 10
let gain = mag(v(dop) - v(don)) / mag(v(dip) - v(din))
set gain_p04 = "$&gain"
alter vid dc = 0.8
ac lin 1 10 10
let gain = mag(v(dop) - v(don)) / mag(v(dip) - v(din))
set gain_n04 = "$&gain"
alter vid dc = -1.0
ac lin 1 10 10
let gain = mag(v(dop) - v(don)) / mag(v(dip) - v(din))
set gain_p05 = "$&gain"
alter vid dc = 1.0
ac lin 1 10 10
let gain = mag(v(dop) - v(don)) / mag(v(dip) - v(din))
set gain_n05 = "$&gain"
let gain_db = db($gain_vcm)
let gain_swing_db = db(min($gain_p04, $gain_n04))
let gain_p04_db = db($gain_p04)
let gain_n04_db = db($gain_n04)
let gain_edge_db = db(min($gain_p05, $gain_n05))
print gain_db gain_swing_db gain_p04_db gain_n04_db gain_edge_db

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
print pd_leak_na
.endc

.end
