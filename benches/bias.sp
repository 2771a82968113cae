daysine bias bench
* ==================================================================
* bias.sp  Bias start-up, output currents and supply current
* ==================================================================

.include ../spice/daysine_ota.spice
.include ../spice/daysine_ota2.spice

* ------------------------------------------------------------------
* Bias with its loads
* ------------------------------------------------------------------
* pd reaches the bias through its shifter, as in the macro. ib1 feeds
* the ibias pin of daysine_ota and ib2 that of daysine_ota2 with its vcmi
* follower, each OTA on in unity gain with hold high, through a 0 V
* source outside that reads the current. The OTAs and the shifter have a
* supply of their own, so that the bias supply current is read alone.
.subckt biasload pdd vddbias vddota vddd vcm ib1 ib2 ia1 ia2 vss
Xlspd  pdd pd pdb vddd vddota vss daysine_lshift
Xbias  ib1 ib2 pd pdb vddbias vss daysine_bias
Xota1  o1p o1n o1p o1n vcm ia1 vddota 0 0 vddota vddota 0 0 vddota vddota vss daysine_ota
Xota2  o2p o2n o2p o2n vcm ia2 vddota 0 0 vddota vddota 0 0 vddota vddota vss daysine_ota2
* the amplitude stage's vcmi follower, whose sink mirrors the same pin
Xvci2  vcm vcmi2 ia2 vddota vss daysine_vcmi
* wire from the bias to each OTA
Cwib1  ia1 vss 20f
Cwib2  ia2 vss 20f
.ends biasload

* ------------------------------------------------------------------
* Supplies and stimuli
* ------------------------------------------------------------------
.param vdd=1.8 vddd=1.8
Vddd   vddd 0 {vddd}
Vcm    vcmsrc 0 {vdd/2}
Rcm    vcmsrc vcm 100

* case a: vdda present from the start, pd released at 1 us and
* asserted again at 20 us, after the window of the current figures
Vbiasa vba 0 {vdd}
Votaa  voa 0 {vdd}
Vpda   pdsa 0 pwl(0 {vddd} 0.999u {vddd} 1.001u 0 20u 0 20.002u {vddd})
Rpda   pdsa pda 1k
Xa     pda vba voa vddd vcm ba1 ba2 oa1 oa2 0 biasload
Vama1  ba1 oa1 0
Vama2  ba2 oa2 0

* case b: pd low, vdda ramped from 0 to its value in 10 us
Vbiasb vbb 0 pwl(0 0 10u {vdd})
Votab  vob 0 pwl(0 0 10u {vdd})
Rpdb   0 pdb 1k
Xb     pdb vbb vob vddd vcm bb1 bb2 ob1 ob2 0 biasload
Vamb1  bb1 ob1 0
Vamb2  bb2 ob2 0

* case c: vdda present, pd released at 1 us, and once the reference
* runs, pd raised again at 8 us for 20 ns and at 14 us for 100 ns. pd is
* asynchronous with no minimum pulse width, so the reference must start
* after every release, however short the pulse before it.
Vbiasc vbc 0 {vdd}
Votac  voc 0 {vdd}
Vpdc   pdsc 0 pwl(0 {vddd} 0.999u {vddd} 1.001u 0 7.999u 0 8.001u {vddd} 8.019u {vddd} 8.021u 0
+                 13.999u 0 14.001u {vddd} 14.099u {vddd} 14.101u 0)
Rpdc   pdsc pdc 1k
Xc     pdc vbc voc vddd vcm bc1 bc2 oc1 oc2 0 biasload
Vamc1  bc1 oc1 0
Vamc2  bc2 oc2 0

* uic starts every node at 0 V, and the lines below name the bias nodes
.ic v(xa.pd)=0 v(xa.pdb)=0 v(xa.xbias.vp)=0 v(xa.xbias.vpc)=0 v(xa.xbias.a1)=0 v(xa.xbias.xb)=0
+   v(xb.pd)=0 v(xb.pdb)=0 v(xb.xbias.vp)=0 v(xb.xbias.vpc)=0 v(xb.xbias.a1)=0 v(xb.xbias.xb)=0
+   v(xc.pd)=0 v(xc.pdb)=0 v(xc.xbias.vp)=0 v(xc.xbias.vpc)=0 v(xc.xbias.a1)=0 v(xc.xbias.xb)=0

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
* Start-up ends when both output currents stay within 5 % of their
* values at 18 to 20 us. Case a counts from pd release, case b from the
* end of the ramp, and case b is 0 where the currents settle first.
* Case c counts each pulse from its release, at 8.02 and 14.1 us, to the
* last time step before 13.99 us (the next pulse) or 20 us with either
* current outside 5 % of its value at 18 to 20 us, and is 0 where none
* is. A pulse after which a current is under 0.3 uA just before the next
* pulse or at 18 to 20 us gets the whole time to there.
* ipd_na is the bias supply current in power-down, before release.
* over_vdda_v is the highest internal node of cases a and c above their
* vdda, over the whole run with each later pd entry.
* quit ends the run, because ngspice in batch mode would otherwise run
* the transient a second time.
.control
set num_threads=1
tran 5n 22u uic

meas tran fa1 avg i(vama1) from=18u to=20u
meas tran fa2 avg i(vama2) from=18u to=20u
meas tran fb1 avg i(vamb1) from=18u to=20u
meas tran fb2 avg i(vamb2) from=18u to=20u
meas tran fidd avg i(vbiasa) from=18u to=20u
meas tran fpd avg i(vbiasa) from=0.8u to=0.99u

let da1 = abs(vama1#branch/fa1 - 1)
let da2 = abs(vama2#branch/fa2 - 1)
let db1 = abs(vamb1#branch/fb1 - 1)
let db2 = abs(vamb2#branch/fb2 - 1)
meas tran ta1 when da1=0.05 to=20u cross=last
meas tran ta2 when da2=0.05 to=20u cross=last
meas tran tb1 when db1=0.05 to=20u cross=last
meas tran tb2 when db2=0.05 to=20u cross=last

* A core that never starts sits within 5 % of its own final current
* from the outset, so a case counts as started only where both outputs
* end above 0.3 uA, under half their slow-corner value. Otherwise its
* figure is the whole time left in the run.
let startup_us = 1e6*(max(ta1, ta2) - 1u)
if (fa1 < 0.3u) | (fa2 < 0.3u)
  let startup_us = 19
end
print startup_us
let startup_us = 1e6*max(max(tb1, tb2) - 10u, 0)
if (fb1 < 0.3u) | (fb2 < 0.3u)
  let startup_us = 10
end
print startup_us

* case c, each pulse from its release
meas tran fc1 avg i(vamc1) from=18u to=20u
meas tran fc2 avg i(vamc2) from=18u to=20u
meas tran gc1 avg i(vamc1) from=13.5u to=13.99u
meas tran gc2 avg i(vamc2) from=13.5u to=13.99u
let dc = (abs(vamc1#branch/fc1 - 1) gt 0.05) or (abs(vamc2#branch/fc2 - 1) gt 0.05)
let tc = time * (time gt 8.02u) * (time lt 13.99u) * dc
let startup_us = 1e6*max(vecmax(tc) - 8.02u, 0)
if (gc1 < 0.3u) | (gc2 < 0.3u)
  let startup_us = 5.97
end
print startup_us
let tc = time * (time gt 14.1u) * (time lt 20u) * dc
let startup_us = 1e6*max(vecmax(tc) - 14.1u, 0)
if (fc1 < 0.3u) | (fc2 < 0.3u)
  let startup_us = 5.9
end
print startup_us
let ib1_ua = 1e6*fa1
let ib2_ua = 1e6*fa2
let idd_ua = -1e6*fidd
let ipd_na = -1e9*fpd
print ib1_ua ib2_ua idd_ua ipd_na

* highest internal node above vdda, in the cases that enter power-down
* again
let over_vdda_v = -1
foreach cs xa xc
  foreach node vp vpc sa sb a1 rt r1 r2 r3 r4 r5 so1 so2 vd xb si
    let peak = vecmax(v({$cs}.xbias.$node) - v(vba))
    if peak > over_vdda_v
      let over_vdda_v = peak
    end
  end
end
print over_vdda_v
quit
.endc

.end
