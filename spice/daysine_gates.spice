* ==================================================================
* daysine_gates.spice  Low-leakage logic gates on vdda
* ==================================================================
* Pull-ups are hvt, because many of these gates rest with their output
* low in power-down, where an off minimum-length pfet_01v8 leaks about
* 50 nA at the fast corner.

* ------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------
.subckt daysine_inv a y vdda vss
* hvt pull-up, 2 um for a rise under 1 ns into 60 fF at the slow corner
XMP  y    a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down matched to the pull-up edge
XMN  y    a vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends daysine_inv

* ------------------------------------------------------------------
* Two-input NAND
* ------------------------------------------------------------------
.subckt daysine_nand2 a b y vdda vss
* parallel hvt pull-ups, each sized as the inverter
XMPA y    a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB y    b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series pull-downs at twice the inverter width
XMNA y    a mid  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB mid  b vss  vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends daysine_nand2

* ------------------------------------------------------------------
* Two-input NOR
* ------------------------------------------------------------------
.subckt daysine_nor2 a b y vdda vss
* series hvt pull-ups at twice the inverter width
XMPA mid  a vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB y    b mid  vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* parallel pull-downs, each sized as the inverter
XMNA y    a vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB y    b vss  vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends daysine_nor2
