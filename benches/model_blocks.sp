model blocks
* ==================================================================
* model_blocks.sp  OTA and capacitor figures for the level model
* ==================================================================

.include ../spice/daysine_ota.spice
.include ../spice/daysine_ota2.spice
.include ../spice/daysine_bias.spice
.include ../spice/daysine_lshift.spice
.param vdd=1.8 vddd=1.8

* ------------------------------------------------------------------
* Supplies, common mode and bias
* ------------------------------------------------------------------
vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
vcmsrc vcmx   0  {vdd/2}
rcm    vcmx   vcm  100

* both currents from BIAS through its pd shifter, pd held low
rpd    0      pdin  1k
XLPD   pdin   pda pdab vddd vdda 0 daysine_lshift
XBIAS  bo1 bo2 pda pdab vdda 0 daysine_bias
vib1   bo1    ib1   0
vib2   bo2    ib2   0

* static p1, as in the reset and amplify phases
vp1s   p1s    0  {vdd}
vp1bs  p1bs   0  0
vp2s   p2s    0  0
vp2bs  p2bs   0  {vdd}
vlow   low    0  0
vhigh  high   0  {vdd}

* ------------------------------------------------------------------
* OTA1 in the 1 GOhm gain network of the OTA bench
* ------------------------------------------------------------------
* vid places the outputs at -vid differential. The network resistors
* are noiseless. 3 pF a side is the test load that the
* transconductance is read with.
vid1   id1    0  dc 0 ac 1
e1p    g1p    vcm  id1 0  0.5
e1n    g1n    vcm  id1 0  -0.5
r1ip   g1p    i1p  1g noisy=0
r1in   g1n    i1n  1g noisy=0
r1fp   o1p    i1p  1g noisy=0
r1fn   o1n    i1n  1g noisy=0
XO1    i1p i1n o1p o1n vcm ib1 p1s p1bs p2s p2bs low high low high vdda 0 daysine_ota
c1gp   i1p    vcm  1f
c1gn   i1n    vcm  1f
c1lp   o1p    0  3p
c1ln   o1n    0  3p

* The switched-capacitor CMFB has no DC operating point of its own, so
* a noiseless stand-in holds the control node at the replica plus the
* output common-mode error, as in the OTA bench.
b1cm   s1cm   0  v = v(xo1.vrep) + (v(o1p) + v(o1n))/2 - v(vcm)
r1cm   s1cm   xo1.vctl  1g noisy=0

* ------------------------------------------------------------------
* OTA2 internals: the same network, CMFB and load-gate stand-ins
* ------------------------------------------------------------------
vid2   id2    0  dc 0 ac 1
* The drive holds the input common mode at vcmi, where the stage's
* capacitors hold it, from the stage's own follower.
XVC2   vcm vcmi2 ib2 vdda 0 daysine_vcmi
b2p    g2p    0  v = 2*v(vcmi2) - (v(o2p) + v(o2n))/2 + 0.5*v(id2)
b2n    g2n    0  v = 2*v(vcmi2) - (v(o2p) + v(o2n))/2 - 0.5*v(id2)
r2ip   g2p    i2p  1g noisy=0
r2in   g2n    i2n  1g noisy=0
r2fp   o2p    i2p  1g noisy=0
r2fn   o2n    i2n  1g noisy=0
XO2    i2p i2n o2p o2n vcm ib2 p1s p1bs p2s p2bs low high low high vdda 0 daysine_ota2
c2gp   i2p    vcmi2  1f
c2gn   i2n    vcmi2  1f
c2lp   o2p    0  3p
c2ln   o2n    0  3p
b2cm   s2cm   0  v = v(xo2.vrep) + (v(o2p) + v(o2n))/2 - v(vcm)
r2cm   s2cm   xo2.vctl  1g noisy=0
bgp2   sgp2   0  v = v(xo2.vbp)
bgn2   sgn2   0  v = v(xo2.vbp)
rgp2   sgp2   xo2.gp  1g noisy=0
rgn2   sgn2   xo2.gn  1g noisy=0
.nodeset v(o2p)={vdd/2} v(o2n)={vdd/2} v(i2p)={vdd/2-0.5} v(i2n)={vdd/2-0.5} v(xo2.tail)={vdd/2+0.1}
+ v(xo2.xp)=0.65 v(xo2.xn)=0.65 v(xo2.vctl)={vdd-1.05} v(xo2.gp)={vdd-1.05} v(xo2.gn)={vdd-1.05}
+ v(xo2.vbs)=0.9 v(xo2.vk)={vdd-1.2}

* ------------------------------------------------------------------
* Reset switch and units
* ------------------------------------------------------------------
* the OTA1 reset switch at vcm with its gate high, for its channel charge
XMRS   vcm    vdda  vcm   0  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* one Cu1 and one Cu2, and the kit's MIM coefficients as resistances
vu1    u1     0  dc 0 ac 1
XU1    u1     0  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vu2    u2     0  dc 0 ac 1
XU2    u2     0  sky130_fd_pr__cap_mim_m3_1 w=12 l=12
rmm    kmm    0  {sw_mm_cmim*1e6}
rca    kca    0  {sw_cap_mim_ca*1e18}

.control
set num_threads=1

* operating point
op
print i(vib1) i(vib2) @rmm[resistance] @rca[resistance] v(vcm)
print @m.xmrs.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xmrs.msky130_fd_pr__nfet_01v8_lvt[vth]
print @m.xo1.xmt.msky130_fd_pr__pfet_01v8[id]

* OTA1 input gate capacitance, each quarter device and its copies
print @m.xo1.xmipa.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xo1.xmipb.msky130_fd_pr__pfet_01v8_lvt[cgg]
print @m.xo1.xmipa.msky130_fd_pr__pfet_01v8_lvt[m] @m.xo1.xmipb.msky130_fd_pr__pfet_01v8_lvt[m]

* OTA2 internals: tail current, input gate capacitance
print @m.xo2.xmt.msky130_fd_pr__pfet_01v8[id]
print @m.xo2.xmip.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xo2.xmip.msky130_fd_pr__pfet_01v8_lvt[m]

* units at 1 MHz
ac lin 1 1meg 1meg
print i(vu1) i(vu2)

* transfer against output swing
dc vid1 -2 2 0.02
wrdata ota1_dc.txt v(o1p)-v(o1n) v(i1p)-v(i1n)
dc vid2 -2 2 0.02
wrdata ota2_dc.txt v(o2p)-v(o2n) v(i2p)-v(i2n)

* open-loop response at vcm
ac dec 10 10 1g
wrdata ota_ac.txt (v(o1p)-v(o1n))/(v(i1p)-v(i1n))
quit
.endc
.end
