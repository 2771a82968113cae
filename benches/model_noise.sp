model noise
* ==================================================================
* model_noise.sp  Closed-loop OTA noise of both stages, static phases
* ==================================================================

.include ../spice/daysine_ampstage.spice
.include ../spice/daysine_bias.spice
.include ../spice/daysine_lshift.spice
.param vdd=1.8 vddd=1.8

* ------------------------------------------------------------------
* Supplies, references, common mode and bias
* ------------------------------------------------------------------
vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
vcmsrc vcmx   0  {vdd/2}
rcm    vcmx   vcm   100
vrefp  refpx  0  {vdd/2 + 0.3}
vrefn  refnx  0  {vdd/2 - 0.3}
rrefp  refpx  refp  1k
rrefn  refnx  refn  1k

* both currents from BIAS through its pd shifter, pd held low
rpd    0      pdin  1k
XLPD   pdin   pda pdab vddd vdda 0 daysine_lshift
XBIAS  ib1    ib2 pda pdab vdda 0 daysine_bias

* ------------------------------------------------------------------
* Phases, select and code
* ------------------------------------------------------------------
* .noise and .ac need a static state, so the phases, selects and code
* sit at the rails that the clock path and the shifters give them. The
* phase sources start in p1 and are altered to p2. The selects start
* at step 0 and are altered for steps 1 to 3, which the later steps
* repeat. The polarity only moves the references.
vp1    p1     0  {vdd}
vp1b   p1b    0  0
vp1a   p1a    0  {vdd}
vp1ab  p1ab   0  0
vp2    p2     0  0
vp2b   p2b    0  {vdd}
vp2a   p2a    0  0
vp2ab  p2ab   0  {vdd}
vs1    s1     0  {vdd}
vs2    s2     0  {vdd}
vs3    s3     0  {vdd}
vs4    s4     0  {vdd}
vpol   pol    0  {vdd}
vlow   low    0  0
vhigh  high   0  {vdd}

* ------------------------------------------------------------------
* Both stages as in the macro, code 7
* ------------------------------------------------------------------
XS     refp refn vcm v1p v1n s1 s2 s3 s4 pol low ib1 p1 p1b p1a p1ab p2 p2b p2a p2ab
+      pda pdab vdda 0 daysine_sinestep
XA     v1p v1n vcm outp outn high high high low low ib2 p1 p1b p1a p1ab p2 p2b p2a p2ab
+      pda pdab vdda 0 daysine_ampstage

* pins, the 1 pF of each ADC input
clp    outp   0  1p
cln    outn   0  1p

* Each summing node floats in DC once its loop runs through capacitors.
* A bench-only 1 TH from each output to its input sets it at the output
* level in DC and is open from 10 Hz up. A resistor there would be
* outweighed by junction leakage, or break the autozero at low
* frequencies. A pin whose gate is open rests on vcm.
ldsp   v1p    xs.xp  1t
ldsn   v1n    xs.xn  1t
ldap   xa.zp  xa.yp  1t
ldan   xa.zn  xa.yn  1t
rdop   outp   vcm  1g noisy=0
rdon   outn   vcm  1g noisy=0

* Every analysis finds its operating point again from these starts.
* Without them gmin and source stepping take seconds and may land on
* the reference's zero-current state, which is a DC solution too.
.nodeset v(v1p)={vdd/2} v(v1n)={vdd/2} v(xs.xp)={vdd/2} v(xs.xn)={vdd/2}
.nodeset v(xa.zp)={vdd/2} v(xa.zn)={vdd/2} v(xa.yp)={vdd/2} v(xa.yn)={vdd/2}
.nodeset v(xbias.a1)=0.6 v(xbias.vp)={vdd - 1.15} v(xbias.vpc)={vdd - 1.35}
.nodeset v(ib1)=0.7 v(ib2)=0.7

* ------------------------------------------------------------------
* OTA1 internals in the drawn stage
* ------------------------------------------------------------------
* The switched-capacitor CMFB has no DC operating point of its own, so
* a noiseless stand-in holds the control node at the replica plus the
* output common-mode error, as in the OTA bench.
b1cm   s1cm   0  v = v(xs.xota_vrep) + (v(v1p) + v(v1n))/2 - v(vcm)
r1cm   s1cm   xs.xota_vctl  1g noisy=0
.nodeset v(xs.xota_vbp)={vdd - 1.1} v(xs.xota_vctl)={vdd - 1.1}

* Differential test current into the drains of the input quarters,
* the path of an input-referred source; zero but in the .ac runs.
i1ap   xs.xota_tail  xs.xota_xp     dc 0 ac 0
i1bp   xs.xota_tail  xs.xota_foldp  dc 0 ac 0
i1an   xs.xota_tail  xs.xota_xn     dc 0 ac 0
i1bn   xs.xota_tail  xs.xota_foldn  dc 0 ac 0

* ------------------------------------------------------------------
* OTA2 internals in the amplitude stage
* ------------------------------------------------------------------
* CMFB and load-gate stand-ins, operating point starts and test current
* The load gates have a switched-capacitor bias with no DC path in a
* static phase, so each is held at vbp, the mean that the bias gives.
b2cm   s2cm   0  v = v(xa.xota.vrep) + (v(xa.zp) + v(xa.zn))/2 - v(vcm)
r2cm   s2cm   xa.xota.vctl  1g noisy=0
.nodeset v(xa.xota.vbp)={vdd - 1.1} v(xa.xota.vctl)={vdd - 1.1}

bgp2   sgp2   0  v = v(xa.xota.vbp)
bgn2   sgn2   0  v = v(xa.xota.vbp)
rgp2   sgp2   xa.xota.gp  1g noisy=0
rgn2   sgn2   xa.xota.gn  1g noisy=0
.nodeset v(xa.xota.gp)={vdd - 1.1} v(xa.xota.gn)={vdd - 1.1}
+ v(xa.xota.xp)=0.65 v(xa.xota.xn)=0.65 v(xa.xota.vbs)=0.9 v(xa.xota.vk)={vdd - 1.2}

* the device on inp drains into xn, the one on inn into xp
i2ap   xa.xota.tail  xa.xota.xn     dc 0 ac 0
i2an   xa.xota.tail  xa.xota.xp     dc 0 ac 0

.control
set num_threads=1
set filetype=binary

* Each .noise writes its spectrum plot with every device's share, and
* each .ac the transfer of the test current in the same connection.
* The model keeps the shares of the devices of one OTA. Each state's
* operating point is printed first, as each analysis finds it again.

* ------------------------------------------------------------------
* p1: OTA2 amplifying, OTA1 resetting at steps 0 to 3
* ------------------------------------------------------------------
op
let supply_amplify = -i(vdda)
print supply_amplify
let high_level = v(high)
set high = "$&high_level"
noise v(xa.zp,xa.zn) i2ap dec 20 10 1g 1
setplot previous
write amplify_noise.raw
alter i2ap ac = 1
alter i2an ac = -1
ac dec 20 10 1g
wrdata amplify_ac.txt v(xa.zp)-v(xa.zn) v(xa.yp)-v(xa.yn)
alter i2ap ac = 0
alter i2an ac = 0

op
let supply_reset0 = -i(vdda)
print supply_reset0
noise v(xs.xp,xs.xn) i1ap dec 20 10 1g 1
setplot previous
write reset0_noise.raw
alter i1ap ac = 1
alter i1bp ac = 1
alter i1an ac = -1
alter i1bn ac = -1
ac dec 20 10 1g
wrdata reset0_ac.txt v(xs.xp)-v(xs.xn)
alter i1ap ac = 0
alter i1bp ac = 0
alter i1an ac = 0
alter i1bn ac = 0

alter vs1 dc = 0
op
let supply_reset1 = -i(vdda)
print supply_reset1
noise v(xs.xp,xs.xn) i1ap dec 20 10 1g 1
setplot previous
write reset1_noise.raw
alter i1ap ac = 1
alter i1bp ac = 1
alter i1an ac = -1
alter i1bn ac = -1
ac dec 20 10 1g
wrdata reset1_ac.txt v(xs.xp)-v(xs.xn)
alter i1ap ac = 0
alter i1bp ac = 0
alter i1an ac = 0
alter i1bn ac = 0

alter vs2 dc = 0
op
let supply_reset2 = -i(vdda)
print supply_reset2
noise v(xs.xp,xs.xn) i1ap dec 20 10 1g 1
setplot previous
write reset2_noise.raw
alter i1ap ac = 1
alter i1bp ac = 1
alter i1an ac = -1
alter i1bn ac = -1
ac dec 20 10 1g
wrdata reset2_ac.txt v(xs.xp)-v(xs.xn)
alter i1ap ac = 0
alter i1bp ac = 0
alter i1an ac = 0
alter i1bn ac = 0

alter vs3 dc = 0
op
let supply_reset3 = -i(vdda)
print supply_reset3
noise v(xs.xp,xs.xn) i1ap dec 20 10 1g 1
setplot previous
write reset3_noise.raw
alter i1ap ac = 1
alter i1bp ac = 1
alter i1an ac = -1
alter i1bn ac = -1
ac dec 20 10 1g
wrdata reset3_ac.txt v(xs.xp)-v(xs.xn)
alter i1ap ac = 0
alter i1bp ac = 0
alter i1an ac = 0
alter i1bn ac = 0

* ------------------------------------------------------------------
* p2: OTA2 holding, OTA1 transferring at steps 3 to 0
* ------------------------------------------------------------------
alter vp1 dc = 0
alter vp1b dc = $high
alter vp1a dc = 0
alter vp1ab dc = $high
alter vp2 dc = $high
alter vp2b dc = 0
alter vp2a dc = $high
alter vp2ab dc = 0
op
let supply_hold = -i(vdda)
print supply_hold
noise v(outp,outn) i2ap dec 20 10 1g 1
setplot previous
write hold_noise.raw
alter i2ap ac = 1
alter i2an ac = -1
ac dec 20 10 1g
wrdata hold_ac.txt v(outp)-v(outn)
alter i2ap ac = 0
alter i2an ac = 0

op
let supply_transfer3 = -i(vdda)
print supply_transfer3
noise v(v1p,v1n) i1ap dec 20 10 1g 1
setplot previous
write transfer3_noise.raw
alter i1ap ac = 1
alter i1bp ac = 1
alter i1an ac = -1
alter i1bn ac = -1
ac dec 20 10 1g
wrdata transfer3_ac.txt v(v1p)-v(v1n)
alter i1ap ac = 0
alter i1bp ac = 0
alter i1an ac = 0
alter i1bn ac = 0

alter vs3 dc = $high
op
let supply_transfer2 = -i(vdda)
print supply_transfer2
noise v(v1p,v1n) i1ap dec 20 10 1g 1
setplot previous
write transfer2_noise.raw
alter i1ap ac = 1
alter i1bp ac = 1
alter i1an ac = -1
alter i1bn ac = -1
ac dec 20 10 1g
wrdata transfer2_ac.txt v(v1p)-v(v1n)
alter i1ap ac = 0
alter i1bp ac = 0
alter i1an ac = 0
alter i1bn ac = 0

alter vs2 dc = $high
op
let supply_transfer1 = -i(vdda)
print supply_transfer1
noise v(v1p,v1n) i1ap dec 20 10 1g 1
setplot previous
write transfer1_noise.raw
alter i1ap ac = 1
alter i1bp ac = 1
alter i1an ac = -1
alter i1bn ac = -1
ac dec 20 10 1g
wrdata transfer1_ac.txt v(v1p)-v(v1n)
alter i1ap ac = 0
alter i1bp ac = 0
alter i1an ac = 0
alter i1bn ac = 0

alter vs1 dc = $high
op
let supply_transfer0 = -i(vdda)
print supply_transfer0
noise v(v1p,v1n) i1ap dec 20 10 1g 1
setplot previous
write transfer0_noise.raw
alter i1ap ac = 1
alter i1bp ac = 1
alter i1an ac = -1
alter i1bn ac = -1
ac dec 20 10 1g
wrdata transfer0_ac.txt v(v1p)-v(v1n)
alter i1ap ac = 0
alter i1bp ac = 0
alter i1an ac = 0
alter i1bn ac = 0
quit
.endc
.end
