* ==================================================================
* daysine_sinestep.spice  Sine-step stage with nested feedback array
* ==================================================================
* Includes the OTA and the vdda gates
.include daysine_ota.spice
.include daysine_gates.spice

* ------------------------------------------------------------------
* Unit capacitor Cu1 and binary bundles
* ------------------------------------------------------------------
* c0 is the MIM top plate and always faces the OTA input side, so the
* M3 bottom plate with its substrate capacitance sits on driven nets.
.subckt daysine_cu1 top bot
* 5 um x 5 um, about 53 fF: kT/C and 0.01 % matching at 3 sigma
XC top bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends daysine_cu1

.subckt daysine_cu1_2 top bot
X1 top bot daysine_cu1
X2 top bot daysine_cu1
.ends daysine_cu1_2

.subckt daysine_cu1_4 top bot
X1 top bot daysine_cu1_2
X2 top bot daysine_cu1_2
.ends daysine_cu1_4

.subckt daysine_cu1_8 top bot
X1 top bot daysine_cu1_4
X2 top bot daysine_cu1_4
.ends daysine_cu1_8

.subckt daysine_cu1_16 top bot
X1 top bot daysine_cu1_8
X2 top bot daysine_cu1_8
.ends daysine_cu1_16

.subckt daysine_cu1_32 top bot
X1 top bot daysine_cu1_16
X2 top bot daysine_cu1_16
.ends daysine_cu1_32

.subckt daysine_cu1_64 top bot
X1 top bot daysine_cu1_32
X2 top bot daysine_cu1_32
.ends daysine_cu1_64

* ------------------------------------------------------------------
* Array groups
* ------------------------------------------------------------------
* Step capacitances 196, 69, 46 and 39 units round sin((k+1/2)pi/8)
* to 0.105 % of FS against Cin = 44 units.
.subckt daysine_cu1_127 top bot
X64 top bot daysine_cu1_64
X32 top bot daysine_cu1_32
X16 top bot daysine_cu1_16
X8  top bot daysine_cu1_8
X4  top bot daysine_cu1_4
X2  top bot daysine_cu1_2
X1  top bot daysine_cu1
.ends daysine_cu1_127

.subckt daysine_cu1_23 top bot
X16 top bot daysine_cu1_16
X4  top bot daysine_cu1_4
X2  top bot daysine_cu1_2
X1  top bot daysine_cu1
.ends daysine_cu1_23

.subckt daysine_cu1_7 top bot
X4  top bot daysine_cu1_4
X2  top bot daysine_cu1_2
X1  top bot daysine_cu1
.ends daysine_cu1_7

.subckt daysine_cu1_39 top bot
X32 top bot daysine_cu1_32
X4  top bot daysine_cu1_4
X2  top bot daysine_cu1_2
X1  top bot daysine_cu1
.ends daysine_cu1_39

.subckt daysine_cu1_44 top bot
X32 top bot daysine_cu1_32
X8  top bot daysine_cu1_8
X4  top bot daysine_cu1_4
.ends daysine_cu1_44

* ------------------------------------------------------------------
* Sine-step stage
* ------------------------------------------------------------------
.subckt daysine_sinestep refp refn vcm v1p v1n s1 s2 s3 s4 pol hold ib
+ p1 p1b p1a p1ab p2 p2b p2a p2ab pd pdb vdda vss

* OTA1, inverting on each half
XOTA xp xn v1p v1n vcm ib p1 p1b p2 p2b hold holdb pd pdb vdda vss daysine_ota

* phase and mode decode
XIHB  hold holdb       vdda vss daysine_inv
XP1HB p1   hold  p1hb  vdda vss daysine_nor2
XP1R  p1b  hold  p1r   vdda vss daysine_nor2
XP1RB p1r  p1rb        vdda vss daysine_inv
XP2H  p2b  hold  p2h   vdda vss daysine_nor2
* reset opens on p1a, ahead of every p1 switch (bottom-plate sampling)
XRST  p1ab holdb rst   vdda vss daysine_nand2
XCV   p2b  holdb cv    vdda vss daysine_nand2
XCVB  cv   cvb         vdda vss daysine_inv

* reference polarity
XPOLB pol  polb        vdda vss daysine_inv
XRP   p1rb pol   rp    vdda vss daysine_nor2
XRPB  rp   rpb         vdda vss daysine_inv
XRN   p1rb polb  rn    vdda vss daysine_nor2
XRNB  rn   rnb         vdda vss daysine_inv

* group select decode: B plates go to vcm in p1 and to v1 in p2
XS1B  s1 s1b           vdda vss daysine_inv
XS1X  s1b s1x          vdda vss daysine_inv
XBV1  s1 p1hb bv1      vdda vss daysine_nand2
XBV1B bv1 bv1b        vdda vss daysine_inv
XBO1B s1 p2h bo1b      vdda vss daysine_nand2
XBO1  bo1b bo1         vdda vss daysine_inv
XS2B  s2 s2b           vdda vss daysine_inv
XS2X  s2b s2x          vdda vss daysine_inv
XBV2  s2 p1hb bv2      vdda vss daysine_nand2
XBV2B bv2 bv2b        vdda vss daysine_inv
XBO2B s2 p2h bo2b      vdda vss daysine_nand2
XBO2  bo2b bo2         vdda vss daysine_inv
XS3B  s3 s3b           vdda vss daysine_inv
XS3X  s3b s3x          vdda vss daysine_inv
XBV3  s3 p1hb bv3      vdda vss daysine_nand2
XBV3B bv3 bv3b        vdda vss daysine_inv
XBO3B s3 p2h bo3b      vdda vss daysine_nand2
XBO3  bo3b bo3         vdda vss daysine_inv
XS4B  s4 s4b           vdda vss daysine_inv
XS4X  s4b s4x          vdda vss daysine_inv
XBV4  s4 p1hb bv4      vdda vss daysine_nand2
XBV4B bv4 bv4b        vdda vss daysine_inv
XBO4B s4 p2h bo4b      vdda vss daysine_nand2
XBO4  bo4b bo4         vdda vss daysine_inv

* OTA1 reset, lvt because both ends sit at vcm (R10); 6 um keeps its
* pole with the 12.7 pF input load above the reset-loop crossover
XMRp     xp    rst   v1p   vss   sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRn     xn    rst   v1n   vss   sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input capacitors, top plate on the OTA input
XCINp    xp bp daysine_cu1_44
XCINn    xn bn daysine_cu1_44
* reference gates, full TG since refp reaches vcm + 0.3 V; 1.5 um gives
* a few ns against 2.3 pF behind the 1 kOhm source
XMAPn    bp    rp    refp  vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMAPp    bp    rpb   refp  vdda  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBPn    bp    rn    refn  vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBPp    bp    rnb   refn  vdda  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCPv    bp    cv    vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPvx   bp    cvb   vcm   vdda  sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMANn    bn    rp    refn  vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMANp    bn    rpb   refn  vdda  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBNn    bn    rn    refp  vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBNp    bn    rnb   refp  vdda  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCNv    bn    cv    vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCNvx   bn    cvb   vcm   vdda  sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* feedback groups, each switched on both plates and parked at vcm
* when unselected. B plates return to vcm through transmission gates,
* because at ss, -40 C an lvt NMOS alone is in subthreshold for the
* plate voltages above vcm and left 30 to 60 mV at the end of p1.
* Plate switches scale with the group, 1.2 um of lvt per pF, which is
* about 15 ns at ss, -40 C where the lvt device passes vcm at 18 kOhm
* per um, so every group settles with the same time constant.
* group s1, 127 units
XCF1p    a1p b1p daysine_cu1_127
XMX1p    a1p   s1x   xp    vss   sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMV1p    a1p   s1b   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1p    b1p   bv1   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1px   b1p   bv1b  vcm   vdda  sky130_fd_pr__pfet_01v8     w=16   l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1p    b1p   bo1   v1p   vss   sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1p    b1p   bo1b  v1p   vdda  sky130_fd_pr__pfet_01v8     w=16   l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCF1n    a1n b1n daysine_cu1_127
XMX1n    a1n   s1x   xn    vss   sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMV1n    a1n   s1b   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1n    b1n   bv1   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1nx   b1n   bv1b  vcm   vdda  sky130_fd_pr__pfet_01v8     w=16   l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1n    b1n   bo1   v1n   vss   sky130_fd_pr__nfet_01v8_lvt w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1n    b1n   bo1b  v1n   vdda  sky130_fd_pr__pfet_01v8     w=16   l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* group s2, 23 units
XCF2p    a2p b2p daysine_cu1_23
XMX2p    a2p   s2x   xp    vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMV2p    a2p   s2b   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2p    b2p   bv2   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB2px   b2p   bv2b  vcm   vdda  sky130_fd_pr__pfet_01v8     w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2p    b2p   bo2   v1p   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2p    b2p   bo2b  v1p   vdda  sky130_fd_pr__pfet_01v8     w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCF2n    a2n b2n daysine_cu1_23
XMX2n    a2n   s2x   xn    vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMV2n    a2n   s2b   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2n    b2n   bv2   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB2nx   b2n   bv2b  vcm   vdda  sky130_fd_pr__pfet_01v8     w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2n    b2n   bo2   v1n   vss   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2n    b2n   bo2b  v1n   vdda  sky130_fd_pr__pfet_01v8     w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* group s3, 7 units
XCF3p    a3p b3p daysine_cu1_7
XMX3p    a3p   s3x   xp    vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMV3p    a3p   s3b   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3p    b3p   bv3   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3px   b3p   bv3b  vcm   vdda  sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3p    b3p   bo3   v1p   vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3p    b3p   bo3b  v1p   vdda  sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCF3n    a3n b3n daysine_cu1_7
XMX3n    a3n   s3x   xn    vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMV3n    a3n   s3b   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3n    b3n   bv3   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3nx   b3n   bv3b  vcm   vdda  sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3n    b3n   bo3   v1n   vss   sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3n    b3n   bo3b  v1n   vdda  sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* group s4, 39 units
XCF4p    a4p b4p daysine_cu1_39
XMX4p    a4p   s4x   xp    vss   sky130_fd_pr__nfet_01v8_lvt w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMV4p    a4p   s4b   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4p    b4p   bv4   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB4px   b4p   bv4b  vcm   vdda  sky130_fd_pr__pfet_01v8     w=5.0  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN4p    b4p   bo4   v1p   vss   sky130_fd_pr__nfet_01v8_lvt w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP4p    b4p   bo4b  v1p   vdda  sky130_fd_pr__pfet_01v8     w=5.0  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCF4n    a4n b4n daysine_cu1_39
XMX4n    a4n   s4x   xn    vss   sky130_fd_pr__nfet_01v8_lvt w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMV4n    a4n   s4b   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4n    b4n   bv4   vcm   vss   sky130_fd_pr__nfet_01v8_lvt w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB4nx   b4n   bv4b  vcm   vdda  sky130_fd_pr__pfet_01v8     w=5.0  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN4n    b4n   bo4   v1n   vss   sky130_fd_pr__nfet_01v8_lvt w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP4n    b4n   bo4b  v1n   vdda  sky130_fd_pr__pfet_01v8     w=5.0  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends daysine_sinestep
