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
vsdc   vdc    0  {vdd}
vstr   vtr    0  {vdd}
vcmsrc vcmx   0  {vdd/2}
rcm    vcmx   vcm  100

* ibias through a PMOS mirror, as the bias block delivers it
* (1.0 uA until 5 us, 1.2 uA until 10 us, then off with pd)
iref   bref   0  pwl(0 1u 5u 1u 5.01u 1.2u 10u 1.2u 10.01u 0)
XBD    bref   bref  vdda  vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBDC   ibdc   bref  vdda  vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBTR   ibtr   bref  vdda  vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* Open-loop copy: differential input sweep, 3 pF a side
* ------------------------------------------------------------------

vid    id     0  dc 0 ac 1
eip    dip    vcm  id 0  0.5
ein    din    vcm  id 0  -0.5
XDC    dip din dop don vcm ibdc p1s p1bs p2s p2bs low high low high vdc 0 daysine_ota
cdlp   dop    0  3p
cdln   don    0  3p

* The switched-capacitor CMFB has no DC operating point of its own. In
* its steady state the control node sits at the replica plus the output
* common-mode error, so a behavioural source sets exactly that through
* 1 GOhm. This is a bench-only stand-in, too weak to matter above 1 kHz,
* and the sense capacitors carry the common mode at the crossover.
bcdc   sdc    0  v = v(xdc.vrep) + (v(dop) + v(don))/2 - v(vcm)
rcdc   sdc    xdc.vctl  1g

* ------------------------------------------------------------------
* Transient copy: unity gain, real CMFB, then power-down
* ------------------------------------------------------------------

XTR    top ton top ton vcm ibtr p1 p1b p2 p2b hold holdb pd pdb vtr 0 daysine_ota
ctlp   top    0  3p
ctln   ton    0  3p

* ------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------

.control
set num_threads=1

* DC gain at vcm and at 0.3 V and 0.6 V a side
dc vid -25m 25m 5u
let vod  = v(dop) - v(don)
let gain = -deriv(vod)
meas dc gain_vcm find gain when vod=0
meas dc gain_p03 find gain when vod=0.6
meas dc gain_n03 find gain when vod=-0.6
meas dc gain_p06 find gain when vod=1.2
meas dc gain_n06 find gain when vod=-1.2
let gain_db = db(gain_vcm)
let gain_swing_db = db(min(min(gain_p03, gain_n03), min(gain_p06, gain_n06)))
print gain_db gain_swing_db

* unity-gain frequency at the balance point, 3 pF a side
meas dc vid_bal find v(id) when vod=0
alter vid dc = vid_bal
ac dec 40 10k 1g
let aod = v(dop) - v(don)
let phase = 180 / pi * cph(-aod)
meas ac ugf find frequency when vdb(aod)=0
meas ac ugf_phase find phase when vdb(aod)=0
let ugf_mhz = ugf / 1e6
let ugf_margin_deg = 180 + ugf_phase
print ugf_mhz ugf_margin_deg

* supply current at 1.0 and 1.2 uA, then leakage in power-down
tran 10n 13u
meas tran idd1 avg i(vstr) from=3u to=5u
meas tran idd2 avg i(vstr) from=8u to=10u
meas tran leak avg i(vstr) from=12u to=13u
let idd_ua = -idd1 * 1e6
print idd_ua
let idd_ua = -idd2 * 1e6
print idd_ua
let pd_leak_na = -leak * 1e9
print pd_leak_na
.endc

.end
