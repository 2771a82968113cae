loop gain of the OTAs in their four stage configurations
* ==================================================================
* loop.sp  Differential and common-mode loop gain of both stages
* ==================================================================

.include ../spice/daysine_ota.spice
.include ../spice/daysine_ota2.spice

* Every design capacitor is one kit MIM instance of the unit size with
* m set to its unit count, which is the same as that many units in
* parallel (Cu1 5 um x 5 um, Cu2 12 um x 12 um). Switches are the stage
* switches as transistors with their gates held at the phase levels.

* ------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------

vdda   vdda   0  {vdd}
vhi    hi     0  {vdd}
vlo    lo     0  0

* each configuration has its own vcm source, so that no common-mode
* current of one loop reaches another
vcma   vcmax  0  {vdd/2}
vcmb   vcmbx  0  {vdd/2}
vcmc   vcmcx  0  {vdd/2}
vcmd   vcmdx  0  {vdd/2}
rcma   vcmax  vcma  100
rcmb   vcmbx  vcmb  100
rcmc   vcmcx  vcmc  100
rcmd   vcmdx  vcmd  100

* reference pair through the 1 kOhm module source
vrefp  refpx  0  {vdd/2 + 0.3}
vrefn  refnx  0  {vdd/2 - 0.3}
rrefp  refpx  refp  1k
rrefn  refnx  refn  1k

* ibias from two BIAS blocks through their pd shifters, pd held low.
* Each block feeds one sine-step OTA from ib1 and one amplitude OTA
* from ib2, as in the macro; the 0 V sources read the currents.
vddd   vddd   0  {vddd}
rpd    0      pdin 1k
XLPD   pdin   pda pdab vddd vdda 0 daysine_lshift
XBI1   bo1a   bo2c pda pdab vdda 0 daysine_bias
XBI2   bo1b   bo2d pda pdab vdda 0 daysine_bias
vba    bo1a   iba  0
vbb    bo1b   ibb  0
vbc    bo2c   ibc  0
vbd    bo2d   ibd  0

* ------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------

* Each OTA output pin (o*) reaches its stage network (n*) through a
* 0 V source for voltage injection, and a current source injects at the
* network side. Both are zero in DC, so the operating point is kept.
vtap   nap    oap  dc 0 ac 0
vtan   nan    oan  dc 0 ac 0
itap   0      nap  dc 0 ac 0
itan   0      nan  dc 0 ac 0
vtbp   nbp    obp  dc 0 ac 0
vtbn   nbn    obn  dc 0 ac 0
itbp   0      nbp  dc 0 ac 0
itbn   0      nbn  dc 0 ac 0
vtcp   ncp    ocp  dc 0 ac 0
vtcn   ncn    ocn  dc 0 ac 0
itcp   0      ncp  dc 0 ac 0
itcn   0      ncn  dc 0 ac 0
vtdp   ndp    odp  dc 0 ac 0
vtdn   ndn    odn  dc 0 ac 0
itdp   0      ndp  dc 0 ac 0
itdn   0      ndn  dc 0 ac 0

* The switched-capacitor CMFB has no DC operating point of its own. In
* its steady state the control node sits at the replica plus the output
* common-mode error, so a behavioural source sets exactly that through
* 1 GOhm, a bench-only stand-in whose pole lies near 200 Hz, over three decades
* below the common-mode crossover. The capacitors cv* short the control
* node in the open-loop run of the common-mode measurement and are
* negligible otherwise.
bsa    sa     0  v = v(xa.vrep) + (v(oap) + v(oan))/2 - v(vcma)
bsb    sb     0  v = v(xb.vrep) + (v(obp) + v(obn))/2 - v(vcmb)
bsc    sc     0  v = v(xc.vrep) + (v(ocp) + v(ocn))/2 - v(vcmc)
bsd    sd     0  v = v(xd.vrep) + (v(odp) + v(odn))/2 - v(vcmd)
rsa    sa     xa.vctl  1g noisy=0
rsb    sb     xb.vctl  1g noisy=0
rsc    sc     xc.vctl  1g noisy=0
rsd    sd     xd.vctl  1g noisy=0
* OTA2's load gates have a switched-capacitor bias of their own, with no
* DC path in a static phase. A noiseless stand-in of the same kind holds
* each at vbp, the mean that the bias gives.
bgcp   gcp    0  v = v(xc.vbp)
bgcn   gcn    0  v = v(xc.vbp)
bgdp   gdp    0  v = v(xd.vbp)
bgdn   gdn    0  v = v(xd.vbp)
rgcp   gcp    xc.gp  1g noisy=0
rgcn   gcn    xc.gn  1g noisy=0
rgdp   gdp    xd.gp  1g noisy=0
rgdn   gdn    xd.gn  1g noisy=0
cva    xa.vctl  0  1e-18
cvb    xb.vctl  0  1e-18
cvc    xc.vctl  0  1e-18
cvd    xd.vctl  0  1e-18

* OTA2's first stage has a common-mode loop of its own: the mean of xp
* and xn through XMKP and XMKN to vk, XMKC to vbs, and the sinks back
* to xp and xn. Blackman's relation reads it as the output CMFB: a
* common-mode current into xp and xn, with vbs free and with vbs shorted
* by cb*. The capacitors are negligible otherwise.
ixcp   0  xc.xp  dc 0 ac 0
ixcn   0  xc.xn  dc 0 ac 0
ixdp   0  xd.xp  dc 0 ac 0
ixdn   0  xd.xn  dc 0 ac 0
cbc    xc.vbs  0  1e-18
cbd    xd.vbs  0  1e-18

* ------------------------------------------------------------------
* A: sine-step OTA in p1 reset
* ------------------------------------------------------------------

XA     iap ian oap oan vcma iba hi lo lo hi lo hi lo hi vdda 0 daysine_ota

* reset switch from output to input
XARP   nap    hi   iap   0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XARN   nan    hi   ian   0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cin, 44 Cu1, bottom plate on the reference
XACIP  iap    aip  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=44 m=44
XACIN  ian    ain  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=44 m=44
XAS1P  aip    hi   refp  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAS1PP aip    lo   refp  vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAS1N  ain    hi   refn  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAS1NP ain    lo   refn  vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAS2P  aip    lo   vcma  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAS2N  ain    lo   vcma  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* all 196 CF units selected, outer plate on vcm, output switch open
XACFP  iap    afp  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=196 m=196
XACFN  ian    afn  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=196 m=196
XAS3P  afp    hi   vcma  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAS3N  afn    hi   vcma  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAS4P  afp    lo   nap   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAS4PP afp    hi   nap   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAS4N  afn    lo   nan   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAS4NP afn    hi   nan   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CS switch open
XAS5P  acp    lo   nap   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAS5PP acp    hi   nap   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAS5N  acn    lo   nan   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAS5NP acn    hi   nan   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XACSP  acp    vcma sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=7 m=7
XACSN  acn    vcma sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=7 m=7

* estimated wire loads
cwap   nap    0  50f
cwan   nan    0  50f

* ------------------------------------------------------------------
* B: sine-step OTA in p2 at step 0
* ------------------------------------------------------------------

XB     ibp ibn obp obn vcmb ibb lo hi hi lo lo hi lo hi vdda 0 daysine_ota

* reset switch open
XBRP   nbp    lo   ibp   0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBRN   nbn    lo   ibn   0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cin, bottom plate on vcm
XBCIP  ibp    bip  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=44 m=44
XBCIN  ibn    bin  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=44 m=44
XBS1P  bip    lo   refp  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS1PP bip    hi   refp  vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS1N  bin    lo   refn  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS1NP bin    hi   refn  vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS2P  bip    hi   vcmb  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS2N  bin    hi   vcmb  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* all 196 CF units from output to input
XBCFP  ibp    bfp  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=196 m=196
XBCFN  ibn    bfn  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=196 m=196
XBS3P  bfp    lo   vcmb  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS3N  bfn    lo   vcmb  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS4P  bfp    hi   nbp   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS4PP bfp    lo   nbp   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS4N  bfn    hi   nbn   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS4NP bfn    lo   nbn   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CS load, 7 Cu2 to vcm through its switches
XBS5P  bcp    hi   nbp   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS5PP bcp    lo   nbp   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS5N  bcn    hi   nbn   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS5NP bcn    lo   nbn   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBCSP  bcp    bsp  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=7 m=7
XBCSN  bcn    bsn  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=7 m=7
XBS6P  bsp    hi   vcmb  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBS6N  bsn    hi   vcmb  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The input is a capacitive node in DC. A bench-only 1 GOhm sets it
* at the output level, as the reset left it.
rbdp   nbp    ibp  1g
rbdn   nbn    ibn  1g

* estimated wire loads
cwbp   nbp    0  50f
cwbn   nbn    0  50f

* ------------------------------------------------------------------
* C: amplitude OTA in p2 hold
* ------------------------------------------------------------------

XC     icp icn ocp ocn vcmc ibc lo hi hi lo lo hi lo hi vdda 0 daysine_ota2
XVCC   vcmc vcmic ibc vdda 0 daysine_vcmi

* CH, 4 Cu2, from output to input
XCCHP  ncp    chp  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=4 m=4
XCCHN  ncn    chn  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=4 m=4
XCS1P  chp    hi   icp   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS1N  chn    hi   icn   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS2P  chp    lo   vcmic 0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS2N  chn    lo   vcmic 0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CF parked at vcmi and vcm and CS away from the input, switches open
XCS3P  ccp    lo   icp   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS3N  ccn    lo   icn   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS4P  ccp    hi   vcmic 0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS4N  ccn    hi   vcmic 0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCCFP  ccp    cop  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=4 m=4
XCCFN  ccn    con  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=4 m=4
XCS5P  cop    lo   ncp   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS5PP cop    hi   ncp   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS5N  con    lo   ncn   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS5NP con    hi   ncn   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS6P  cop    hi   vcmc  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS6N  con    hi   vcmc  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS7P  csp    lo   icp   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS7N  csn    lo   icn   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS8P  csp    hi   vcmic 0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS8N  csn    hi   vcmic 0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output pin, 1 pF behind the output transmission gate
XCS9P  cpp    hi   ncp   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS9PP cpp    lo   ncp   vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS9N  cpn    hi   ncn   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS9NP cpn    lo   ncn   vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
clcp   cpp    0  1p
clcn   cpn    0  1p

* OTA2 has a positive common-mode loop through the tail's output
* conductance, and a DC path from its outputs to its inputs lets the
* operating point settle with both outputs at vdda. The bench-only 1 GOhm
* paths therefore bring the outputs' differential level to the inputs
* and hold the input common mode at vcmi, as the stage's capacitors do.
bcdp   cdp    0  v = v(ncp) - (v(ncp) + v(ncn))/2 + v(vcmic)
bcdn   cdn    0  v = v(ncn) - (v(ncp) + v(ncn))/2 + v(vcmic)
rcdp   cdp    icp  1g noisy=0
rcdn   cdn    icn  1g noisy=0

* estimated wire loads, the input as stated for the stage
cwcp   ncp    0  50f
cwcn   ncn    0  50f
cwcip  icp    0  50f
cwcin  icn    0  50f

* ------------------------------------------------------------------
* D: amplitude OTA in p1 at code 2
* ------------------------------------------------------------------

XD     idp idn odp odn vcmd ibd hi lo lo hi lo hi lo hi vdda 0 daysine_ota2
XVCD   vcmd vcmid ibd vdda 0 daysine_vcmi

* CS, 2 Cu2, input plates on vcm
XDS1P  dsp    hi   idp   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDS1N  dsn    hi   idn   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDCSP  dsp    dbp  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=2 m=2
XDCSN  dsn    dbn  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=2 m=2
XDS2P  dbp    hi   vcmd  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDS2N  dbn    hi   vcmd  0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* five more Cu2 make code 7 for the noise run, switched off in the loop gain
vc7    c7     0  0
XDK1P  dkp    c7   idp   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDK1N  dkn    c7   idn   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDCKP  dkp    dbp  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=5 m=5
XDCKN  dkn    dbn  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=5 m=5

* CF, 4 Cu2, from output to input
XDS3P  dfp    hi   idp   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDS3N  dfn    hi   idn   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDCFP  dfp    dop  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=4 m=4
XDCFN  dfn    don  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=4 m=4
XDS4P  dop    hi   ndp   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDS4PP dop    lo   ndp   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDS4N  don    hi   ndn   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDS4NP don    lo   ndn   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CH, 4 Cu2, from output to vcmi
XDCHP  ndp    dhp  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=4 m=4
XDCHN  ndn    dhn  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=4 m=4
XDS5P  dhp    hi   vcmid 0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDS5N  dhn    hi   vcmid 0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDS6P  dhp    lo   idp   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDS6N  dhn    lo   idn   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output pin gate open
XDS7P  dpp    lo   ndp   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDS7PP dpp    hi   ndp   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDS7N  dpn    lo   ndn   0    sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDS7NP dpn    hi   ndn   vdda sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cldp   dpp    0  1p
cldn   dpn    0  1p

* the amplify noise is read across CH, the charge that the hold phase keeps
ech    dch    0  vol = 'v(ndp) - v(dhp) - v(ndn) + v(dhn)'

bddp   ddp    0  v = v(ndp) - (v(ndp) + v(ndn))/2 + v(vcmid)
bddn   ddn    0  v = v(ndn) - (v(ndp) + v(ndn))/2 + v(vcmid)
rddp   ddp    idp  1g noisy=0
rddn   ddn    idn  1g noisy=0

* estimated wire loads
cwdp   ndp    0  50f
cwdn   ndn    0  50f
cwdip  idp    0  50f
cwdin  idn    0  50f

* ------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------

.control
set num_threads=1

* bias currents at the operating point of every run below
op
let ib1_ua = 1e6 * min(i(vba), i(vbb))
let ib2_ua = 1e6 * min(i(vbc), i(vbd))
print ib1_ua ib2_ua
let vdd_now = v(vdda)
set vdd_value = "$&vdd_now"

* Tian's double injection, differential: voltage, then current
alter vtap ac = 0.5
alter vtan ac = -0.5
alter vtbp ac = 0.5
alter vtbn ac = -0.5
alter vtcp ac = 0.5
alter vtcn ac = -0.5
alter vtdp ac = 0.5
alter vtdn ac = -0.5
ac dec 40 1k 3g
let tva = -(v(oap) - v(oan)) / (v(nap) - v(nan))
let tvb = -(v(obp) - v(obn)) / (v(nbp) - v(nbn))
let tvc = -(v(ocp) - v(ocn)) / (v(ncp) - v(ncn))
let tvd = -(v(odp) - v(odn)) / (v(ndp) - v(ndn))
set voltage_run = $curplot

alter vtap ac = 0
alter vtan ac = 0
alter vtbp ac = 0
alter vtbn ac = 0
alter vtcp ac = 0
alter vtcn ac = 0
alter vtdp ac = 0
alter vtdn ac = 0
alter itap ac = 0.5
alter itan ac = -0.5
alter itbp ac = 0.5
alter itbn ac = -0.5
alter itcp ac = 0.5
alter itcn ac = -0.5
alter itdp ac = 0.5
alter itdn ac = -0.5
ac dec 40 1k 3g
let tia = (i(vtap) - i(vtan)) / (1 - i(vtap) + i(vtan))
let tib = (i(vtbp) - i(vtbn)) / (1 - i(vtbp) + i(vtbn))
let tic = (i(vtcp) - i(vtcn)) / (1 - i(vtcp) + i(vtcn))
let tid = (i(vtdp) - i(vtdn)) / (1 - i(vtdp) + i(vtdn))
let tva = {$voltage_run}.tva
let tvb = {$voltage_run}.tvb
let tvc = {$voltage_run}.tvc
let tvd = {$voltage_run}.tvd
let ta = (tva * tia - 1) / (tva + tia + 2)
let tb = (tvb * tib - 1) / (tvb + tib + 2)
let tc = (tvc * tic - 1) / (tvc + tic + 2)
let td = (tvd * tid - 1) / (tvd + tid + 2)
let ta_db = db(ta)
let tb_db = db(tb)
let tc_db = db(tc)
let td_db = db(td)
* phases are taken continuous and referred to the first point, within +-180 deg
let ta_ph = 180 / pi * cph(ta)
let ta_ph = ta_ph - 360 * floor((ta_ph[0] + 180) / 360)
let tb_ph = 180 / pi * cph(tb)
let tb_ph = tb_ph - 360 * floor((tb_ph[0] + 180) / 360)
let tc_ph = 180 / pi * cph(tc)
let tc_ph = tc_ph - 360 * floor((tc_ph[0] + 180) / 360)
let td_ph = 180 / pi * cph(td)
let td_ph = td_ph - 360 * floor((td_ph[0] + 180) / 360)
meas ac reset_fc find frequency when ta_db=0
meas ac reset_ph find ta_ph when ta_db=0
meas ac step0_fc find frequency when tb_db=0
meas ac step0_ph find tb_ph when tb_db=0
meas ac hold_fc find frequency when tc_db=0
meas ac hold_ph find tc_ph when tc_db=0
meas ac code2_fc find frequency when td_db=0
meas ac code2_ph find td_ph when td_db=0
let reset_pm_deg = 180 + reset_ph
let step0_pm_deg = 180 + step0_ph
let hold_pm_deg = 180 + hold_ph
let code2_pm_deg = 180 + code2_ph

* A loop gain that is not positive at 1 kHz means positive feedback there,
* and a margin read at the crossover would mean nothing: it is set to 0.
if abs(ta_ph[0]) > 90
  let reset_pm_deg = 0
end
if abs(tb_ph[0]) > 90
  let step0_pm_deg = 0
end
if abs(tc_ph[0]) > 90
  let hold_pm_deg = 0
end
if abs(td_ph[0]) > 90
  let code2_pm_deg = 0
end
let reset_fc_mhz = reset_fc / 1e6
let step0_fc_mhz = step0_fc / 1e6
let hold_fc_mhz = hold_fc / 1e6
let code2_fc_mhz = code2_fc / 1e6
let sinestep_pm_deg = min(reset_pm_deg, step0_pm_deg)
let ampstage_pm_deg = min(hold_pm_deg, code2_pm_deg)
print reset_fc_mhz reset_pm_deg step0_fc_mhz step0_pm_deg
print hold_fc_mhz hold_pm_deg code2_fc_mhz code2_pm_deg
print sinestep_pm_deg ampstage_pm_deg

* Common mode by Blackman's relation: the output impedance with the
* loop closed and with the control node shorted gives T = Zopen/Zclosed - 1.
* This takes the return ratio with the outputs shorted as zero, which leaves
* out only the gate-drain coupling of the loads.
alter itan ac = 0.5
alter itbn ac = 0.5
alter itcn ac = 0.5
alter itdn ac = 0.5
ac dec 40 1k 3g
let zca = (v(nap) + v(nan)) / 2
let zcb = (v(nbp) + v(nbn)) / 2
let zcc = (v(ncp) + v(ncn)) / 2
let zcd = (v(ndp) + v(ndn)) / 2
set closed_run = $curplot

alter cva = 10n
alter cvb = 10n
alter cvc = 10n
alter cvd = 10n
ac dec 40 1k 3g
let cma = (v(nap) + v(nan)) / 2 / {$closed_run}.zca - 1
let cmb = (v(nbp) + v(nbn)) / 2 / {$closed_run}.zcb - 1
let cmc = (v(ncp) + v(ncn)) / 2 / {$closed_run}.zcc - 1
let cmd = (v(ndp) + v(ndn)) / 2 / {$closed_run}.zcd - 1
let cma_db = db(cma)
let cmb_db = db(cmb)
let cmc_db = db(cmc)
let cmd_db = db(cmd)
let cma_ph = 180 / pi * cph(cma)
let cma_ph = cma_ph - 360 * floor((cma_ph[0] + 180) / 360)
let cmb_ph = 180 / pi * cph(cmb)
let cmb_ph = cmb_ph - 360 * floor((cmb_ph[0] + 180) / 360)
let cmc_ph = 180 / pi * cph(cmc)
let cmc_ph = cmc_ph - 360 * floor((cmc_ph[0] + 180) / 360)
let cmd_ph = 180 / pi * cph(cmd)
let cmd_ph = cmd_ph - 360 * floor((cmd_ph[0] + 180) / 360)
meas ac reset_cm_fc find frequency when cma_db=0
meas ac reset_cm_ph find cma_ph when cma_db=0
meas ac step0_cm_fc find frequency when cmb_db=0
meas ac step0_cm_ph find cmb_ph when cmb_db=0
meas ac hold_cm_fc find frequency when cmc_db=0
meas ac hold_cm_ph find cmc_ph when cmc_db=0
meas ac code2_cm_fc find frequency when cmd_db=0
meas ac code2_cm_ph find cmd_ph when cmd_db=0
let reset_cm_pm_deg = 180 + reset_cm_ph
let step0_cm_pm_deg = 180 + step0_cm_ph
let hold_cm_pm_deg = 180 + hold_cm_ph
let code2_cm_pm_deg = 180 + code2_cm_ph
if abs(cma_ph[0]) > 90
  let reset_cm_pm_deg = 0
end
if abs(cmb_ph[0]) > 90
  let step0_cm_pm_deg = 0
end
if abs(cmc_ph[0]) > 90
  let hold_cm_pm_deg = 0
end
if abs(cmd_ph[0]) > 90
  let code2_cm_pm_deg = 0
end
let reset_cm_fc_mhz = reset_cm_fc / 1e6
let step0_cm_fc_mhz = step0_cm_fc / 1e6
let hold_cm_fc_mhz = hold_cm_fc / 1e6
let code2_cm_fc_mhz = code2_cm_fc / 1e6
let out_cm_pm_deg = min(min(reset_cm_pm_deg, step0_cm_pm_deg), min(hold_cm_pm_deg, code2_cm_pm_deg))
print reset_cm_fc_mhz reset_cm_pm_deg step0_cm_fc_mhz step0_cm_pm_deg
print hold_cm_fc_mhz hold_cm_pm_deg code2_cm_fc_mhz code2_cm_pm_deg

* First-stage common mode of OTA2, in hold and in p1 at codes 2 and 7.
* With the sinks held, the tail's output conductance closes a positive
* common-mode loop through the stage's capacitors (failure note 53),
* which this loop overcomes: below its crossover the return ratio is
* negative, and near 1 kHz its phase follows the bench's 1 GOhm paths.
* The margin is therefore the angle between T and -1 where |T| falls
* through 1, and a gain that crosses 1 more than once gives 0.
set cm_run = $curplot
alter itap ac = 0
alter itan ac = 0
alter itbp ac = 0
alter itbn ac = 0
alter itcp ac = 0
alter itcn ac = 0
alter itdp ac = 0
alter itdn ac = 0
alter cva = 1e-18
alter cvb = 1e-18
alter cvc = 1e-18
alter cvd = 1e-18
alter ixcp ac = 0.5
alter ixcn ac = 0.5
alter ixdp ac = 0.5
alter ixdn ac = 0.5
foreach code 2 7
  if $code eq 7
    alter vc7 dc = $vdd_value
  end
  ac dec 40 1k 3g
  let zkc = (v(xc.xp) + v(xc.xn)) / 2
  let zkd = (v(xd.xp) + v(xd.xn)) / 2
  set kclosed_run = $curplot
  alter cbc = 1u
  alter cbd = 1u
  ac dec 40 1k 3g
  alter cbc = 1e-18
  alter cbd = 1e-18
  let kc = (v(xc.xp) + v(xc.xn)) / 2 / {$kclosed_run}.zkc - 1
  let kd = (v(xd.xp) + v(xd.xn)) / 2 / {$kclosed_run}.zkd - 1
  let kc_db = db(kc)
  let kd_db = db(kd)
  let kc_ph = 180 / pi * cph(kc)
  let kd_ph = 180 / pi * cph(kd)
  meas ac kc_fc find frequency when kc_db=0
  meas ac kc_phx find kc_ph when kc_db=0
  meas ac kd_fc find frequency when kd_db=0
  meas ac kd_phx find kd_ph when kd_db=0
  let kc_pm = 180 - abs(kc_phx - 360 * floor((kc_phx + 180) / 360))
  let kd_pm = 180 - abs(kd_phx - 360 * floor((kd_phx + 180) / 360))
  let kc_up = kc_db gt 0
  let kd_up = kd_db gt 0
  let nk = length(kc_up)
  let kc_cross = mean(abs(kc_up[1,nk-1] - kc_up[0,nk-2])) * (nk - 1)
  let kd_cross = mean(abs(kd_up[1,nk-1] - kd_up[0,nk-2])) * (nk - 1)
  if kc_cross ne 1
    let kc_pm = 0
  end
  if kd_cross ne 1
    let kd_pm = 0
  end
  let kc_fc = kc_fc / 1e6
  let kd_fc = kd_fc / 1e6
  if $code eq 2
    set hold_k_pm = "$&kc_pm"
    set hold_k_fc = "$&kc_fc"
    set code2_k_pm = "$&kd_pm"
    set code2_k_fc = "$&kd_fc"
  else
    set code7_k_pm = "$&kd_pm"
    set code7_k_fc = "$&kd_fc"
  end
end
alter vc7 dc = 0
alter ixcp ac = 0
alter ixcn ac = 0
alter ixdp ac = 0
alter ixdn ac = 0
let hold_k_fc_mhz = $hold_k_fc
let hold_k_pm_deg = $hold_k_pm
let code2_k_fc_mhz = $code2_k_fc
let code2_k_pm_deg = $code2_k_pm
let code7_k_fc_mhz = $code7_k_fc
let code7_k_pm_deg = $code7_k_pm
let stage1_cm_pm_deg = min(hold_k_pm_deg, min(code2_k_pm_deg, code7_k_pm_deg))
let out_cm_pm_deg = {$cm_run}.out_cm_pm_deg
let cmfb_pm_deg = min(out_cm_pm_deg, stage1_cm_pm_deg)
print hold_k_fc_mhz hold_k_pm_deg code2_k_fc_mhz code2_k_pm_deg code7_k_fc_mhz code7_k_pm_deg
print out_cm_pm_deg stage1_cm_pm_deg cmfb_pm_deg

* Closed-loop output noise of OTA2, differential: at the pin in hold, and
* across CH in amplify at code 7. The bench-only 1 GOhm paths are
* noiseless, and the band is the model's, 10 Hz to 1 GHz.
alter cvc = 1e-18
alter cvd = 1e-18
alter itcp ac = 0
alter itcn ac = 0
alter itdp ac = 0
alter itdn ac = 0
alter vtcp ac = 1
alter vtdp ac = 1
alter vc7 dc = $vdd_value
noise v(cpp, cpn) vtcp dec 20 10 1g 1
print all > hold_noise.txt
let hold_noise_uv = 1e6 * onoise_total
let hold_pair_pct = 100 * ({'onoise_total.m.xc.xmip.msky130_fd_pr__pfet_01v8_lvt'}^2 + {'onoise_total.m.xc.xmin.msky130_fd_pr__pfet_01v8_lvt'}^2) / onoise_total^2
print hold_noise_uv hold_pair_pct
noise v(dch) vtdp dec 20 10 1g 1
print all > amplify_noise.txt
let amplify_noise_uv = 1e6 * onoise_total
let amplify_pair_pct = 100 * ({'onoise_total.m.xd.xmip.msky130_fd_pr__pfet_01v8_lvt'}^2 + {'onoise_total.m.xd.xmin.msky130_fd_pr__pfet_01v8_lvt'}^2) / onoise_total^2
print amplify_noise_uv amplify_pair_pct
.endc

.end
