ota2 open-loop figures of the amplitude-stage OTA
* ==================================================================
* ota2.sp  Open-loop gain, bandwidth, current and leakage of OTA2
* ==================================================================

.include ../spice/daysine_ota2.spice

* Each swing point has a gain copy of its own, with its own BIAS, so
* that one operating point holds every point and each starts from its
* own balanced state. A fresh operating point for each point in turn
* did not converge at the slow corner, and the fallbacks settled on a
* latched state at 0.3 V a side.

* ------------------------------------------------------------------
* Gain copy
* ------------------------------------------------------------------
* pd reaches BIAS and OTA2 through its shifter, as in the macro. ib1 feeds a copy
* of the OTA1 input it has in the macro, the two-unit diode, and ib2 this
* copy of OTA2 in p1 with hold low. The inverting 1 GOhm network places
* the outputs at the point set by id, and the open-loop gain is the ratio
* of the output to the input voltage across the OTA pins in the .ac.
* The network loads each output with 2 GOhm, which costs under 0.1 dB.
* The stage's capacitors hold the input common mode at vcmi in the macro;
* here the drive sources hold it there, from the stage's own follower.
* The switched-capacitor CMFB and load-gate bias have no DC operating
* point of their own, so noiseless stand-ins set the control node at the
* replica plus the output common-mode error and each load gate at vbp,
* through 1 GOhm, too weak to matter above 1 kHz.
.subckt ota2copy id vcm pd vdd vddd vss
Xlpd   pd     pda pdab vddd vdd vss daysine_lshift
Xbias  ib1 ib2 pda pdab vdd vss daysine_bias
XD1    ib1    ib1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
Cwib1  ib1    vss 20f
Cwib2  ib2    vss 20f
Xvci   vcm vcmi ib2 vdd vss daysine_vcmi
bip    gip    vss  v = 2*v(vcmi) - (v(op) + v(on))/2 + 0.5*v(id)
bin    gin    vss  v = 2*v(vcmi) - (v(op) + v(on))/2 - 0.5*v(id)
rgip   gip    ip   1g
rgin   gin    in   1g
rfbp   op     ip   1g
rfbn   on     in   1g
Xo     ip in op on vcm ib2 vdd vss vss vdd vss vdd pda pdab vdd vss daysine_ota2
clp    op     vss  3p
cln    on     vss  3p
bcm    scm    vss  v = v(xo.vrep) + (v(op) + v(on))/2 - v(vcm)
rcm    scm    xo.vctl  1g
bgp    sgp    vss  v = v(xo.vbp)
bgn    sgn    vss  v = v(xo.vbp)
rgp    sgp    xo.gp  1g
rgn    sgn    xo.gn  1g
.ends ota2copy

* ------------------------------------------------------------------
* Supplies, common mode and the copies
* ------------------------------------------------------------------
* The copies share vdda and vddd, and the powered-down copy has a
* supply of its own, so that its current is read alone. Copy 0 is read
* at its operating point for the supply current.
vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
vdd0   vd0    0  {vdd}
vddpd  vdpd   0  {vdd}
vcmsrc vcmx   0  {vdd/2}
rcm    vcmx   vcm  100
* pd through the 1 kOhm of its pin, low for the running copies
vlo    lox    0  0
rlo    lox    lo  1k
vpd    pdhix  0  {vddd}
rpdh   pdhix  pdhi 1k

* id = -2 s places each output s from vcm: 0, 0.3, 0.6 and 0.65 V a
* side, the last one the swing edge at vdda = 1.7 V (0.2 V and 1.5 V)
vi0    i0     0  dc 0    ac 1
vip3   ip3    0  dc -0.6 ac 1
vin3   in3    0  dc 0.6  ac 1
vip6   ip6    0  dc -1.2 ac 1
vin6   in6    0  dc 1.2  ac 1
vip65  ip65   0  dc -1.3 ac 1
vin65  in65   0  dc 1.3  ac 1
X0     i0   vcm lo vd0  vddd 0 ota2copy
Xp3    ip3  vcm lo vdda vddd 0 ota2copy
Xn3    in3  vcm lo vdda vddd 0 ota2copy
Xp6    ip6  vcm lo vdda vddd 0 ota2copy
Xn6    in6  vcm lo vdda vddd 0 ota2copy
Xp65   ip65 vcm lo vdda vddd 0 ota2copy
Xn65   in65 vcm lo vdda vddd 0 ota2copy
* powered down, pd high
Xpd    i0   vcm pdhi vdpd vddd 0 ota2copy

* each copy starts from its own balanced state
.nodeset v(x0.op)={vdd/2} v(x0.on)={vdd/2}
+ v(xp3.op)={vdd/2+0.3} v(xp3.on)={vdd/2-0.3} v(xn3.op)={vdd/2-0.3} v(xn3.on)={vdd/2+0.3}
+ v(xp6.op)={vdd/2+0.6} v(xp6.on)={vdd/2-0.6} v(xn6.op)={vdd/2-0.6} v(xn6.on)={vdd/2+0.6}
+ v(xp65.op)={vdd/2+0.65} v(xp65.on)={vdd/2-0.65} v(xn65.op)={vdd/2-0.65} v(xn65.on)={vdd/2+0.65}
+ v(x0.ip)={vdd/2-0.5} v(x0.in)={vdd/2-0.5} v(xp3.ip)={vdd/2-0.5} v(xp3.in)={vdd/2-0.5}
+ v(xn3.ip)={vdd/2-0.5} v(xn3.in)={vdd/2-0.5} v(xp6.ip)={vdd/2-0.5} v(xp6.in)={vdd/2-0.5}
+ v(xn6.ip)={vdd/2-0.5} v(xn6.in)={vdd/2-0.5} v(xp65.ip)={vdd/2-0.5} v(xp65.in)={vdd/2-0.5}
+ v(xn65.ip)={vdd/2-0.5} v(xn65.in)={vdd/2-0.5}
+ v(x0.xo.tail)={vdd/2+0.1} v(xp3.xo.tail)={vdd/2+0.1} v(xn3.xo.tail)={vdd/2+0.1}
+ v(xp6.xo.tail)={vdd/2+0.1} v(xn6.xo.tail)={vdd/2+0.1} v(xp65.xo.tail)={vdd/2+0.1} v(xn65.xo.tail)={vdd/2+0.1}
+ v(x0.xo.xp)=0.65 v(x0.xo.xn)=0.65 v(xp3.xo.xp)=0.65 v(xp3.xo.xn)=0.65 v(xn3.xo.xp)=0.65 v(xn3.xo.xn)=0.65
+ v(xp6.xo.xp)=0.65 v(xp6.xo.xn)=0.65 v(xn6.xo.xp)=0.65 v(xn6.xo.xn)=0.65
+ v(xp65.xo.xp)=0.65 v(xp65.xo.xn)=0.65 v(xn65.xo.xp)=0.65 v(xn65.xo.xn)=0.65

.control
set num_threads=1

* bias current, supply current of copy 0 and leakage of the sleeping copy
op
let ib2_ua = 1e6 * @m.x0.xo.xmb0.msky130_fd_pr__nfet_01v8[id]
let idd_ota2_ua = -1e6 * i(vdd0)
let ota2_pd_leak_na = -1e9 * i(vddpd)
print ib2_ua idd_ota2_ua ota2_pd_leak_na
let vcmi_v = v(x0.vcmi)
print vcmi_v

* DC gain at each point
ac lin 1 10 10
let g0 = mag(v(x0.op) - v(x0.on)) / mag(v(x0.ip) - v(x0.in))
let gp3 = mag(v(xp3.op) - v(xp3.on)) / mag(v(xp3.ip) - v(xp3.in))
let gn3 = mag(v(xn3.op) - v(xn3.on)) / mag(v(xn3.ip) - v(xn3.in))
let gp6 = mag(v(xp6.op) - v(xp6.on)) / mag(v(xp6.ip) - v(xp6.in))
let gn6 = mag(v(xn6.op) - v(xn6.on)) / mag(v(xn6.ip) - v(xn6.in))
let gp65 = mag(v(xp65.op) - v(xp65.on)) / mag(v(xp65.ip) - v(xp65.in))
let gn65 = mag(v(xn65.op) - v(xn65.on)) / mag(v(xn65.ip) - v(xn65.in))
let ota2_gain_db = db(g0)
let ota2_gain_swing_db = db(min(min(gp3, gn3), min(gp6, gn6)))
let ota2_gain_p03_db = db(gp3)
let ota2_gain_n03_db = db(gn3)
let ota2_gain_p06_db = db(gp6)
let ota2_gain_n06_db = db(gn6)
let ota2_gain_edge_db = db(min(gp65, gn65))
print ota2_gain_db ota2_gain_swing_db ota2_gain_p03_db ota2_gain_n03_db ota2_gain_p06_db ota2_gain_n06_db ota2_gain_edge_db

* unity-gain frequency at vcm, 3 pF a side
ac dec 40 10k 1g
let aol = (v(x0.op) - v(x0.on)) / (v(x0.ip) - v(x0.in))
let phase = 180 / pi * cph(-aol)
meas ac ota2_ugf find frequency when vdb(aol)=0
meas ac ota2_ugf_phase find phase when vdb(aol)=0
let ota2_ugf_mhz = ota2_ugf / 1e6
let ota2_ugf_margin_deg = 180 + ota2_ugf_phase
print ota2_ugf_mhz ota2_ugf_margin_deg
.endc

.end
