* ==================================================================
* daysine_lshift.spice  vddd to vdda level shifter
* ==================================================================

.subckt daysine_lshift in out outb vddd vdda vss

* ------------------------------------------------------------------
* Input inverse on vddd
* ------------------------------------------------------------------
* small, hvt pull-up keeps vddd leakage low with the input high
XMIP inb  in   vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMIN inb  in   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------
* Cross-coupled latch on vdda
* ------------------------------------------------------------------
* pull-downs must win against the latch at vddd 1.7 V, vdda 1.9 V, slow corner
XMNA na   in   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMNB nb   inb  vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
* weak long-channel loads, off with full drain voltage in either state
XMPA na   nb   vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPB nb   na   vdda vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------
* hvt pull-ups, sized as the vdda inverter
XMOP out  na   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMON out  na   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMBP outb nb   vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XMBN outb nb   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------
Cwna  na   vss  2f
Cwnb  nb   vss  2f

.ends daysine_lshift
