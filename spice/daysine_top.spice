* ==================================================================
* daysine_top.spice  Daysine macro top level
* ==================================================================
.include daysine_sinestep.spice
.include daysine_ampstage.spice
.include daysine_bias.spice
.include daysine_clkgen.spice
.include daysine_lshift.spice
.include daysine_clkgate.spice

* The sequencer, subcircuit daysine_seq, is included by the bench:
* daysine_seq.spice as kit cell transistors, or daysine_seq_cosim.spice
* as the same gate netlist in Icarus behind kit-cell output stages.

.subckt daysine_top vdda vddd vss clk pd gain0 gain1 gain2 vcm refp refn outp outn ready

* clock gated on vddd, ahead of its shifter, so nothing on vdda
* toggles in power-down while the module clock runs on
XCG   clk pd gclk vddd vss daysine_clkgate

* vddd to vdda shifters
XLCK  gclk  clka  clkab vddd vdda vss daysine_lshift
XLPD  pd    pda   pdab  vddd vdda vss daysine_lshift
XLS1  sel1  s1    s1b   vddd vdda vss daysine_lshift
XLS2  sel2  s2    s2b   vddd vdda vss daysine_lshift
XLS3  sel3  s3    s3b   vddd vdda vss daysine_lshift
XLS4  sel4  s4    s4b   vddd vdda vss daysine_lshift
XLPO  pol   pola  polab vddd vdda vss daysine_lshift
XLH1  hold1 h1a   h1ab  vddd vdda vss daysine_lshift
XLH2  hold2 h2a   h2ab  vddd vdda vss daysine_lshift
XLG1  gainq0 g1a  g1ab  vddd vdda vss daysine_lshift
XLG2  gainq1 g2a  g2ab  vddd vdda vss daysine_lshift
XLG4  gainq2 g4a  g4ab  vddd vdda vss daysine_lshift
XLRD  ready  rdya rdyab vddd vdda vss daysine_lshift

* phases
XCLK  clka pda p1 p1b p1a p1ab p2 p2b p2a p2ab vdda vss daysine_clkgen

* sequencer on vddd, clocked by p1
XSCK  p1 vss vss vddd vddd p1d sky130_fd_sc_hd__clkbuf_2
XSEQ  p1d pd gain0 gain1 gain2 sel1 sel2 sel3 sel4 pol hold1 hold2
+     gainq0 gainq1 gainq2 ready vddd vss daysine_seq

* bias and the two stages
XBIAS ib1 ib2 pda pdab vdda vss daysine_bias
XSS   refp refn vcm v1p v1n s1 s2 s3 s4 pola h1a ib1
+     p1 p1b p1a p1ab p2 p2b p2a p2ab pda pdab vdda vss daysine_sinestep
XAS   v1p v1n vcm outp outn g1a g2a g4a h2a rdyab ib2
+     p1 p1b p1a p1ab p2 p2b p2a p2ab pda pdab vdda vss daysine_ampstage

* vcm decoupling, 32 Cu2 (9.5 pF). The first transfer after wake
* draws about 100 fC from vcm, because the stage-1 common mode is
* still 30 mV off. With 16 Cu2 vcm dipped 8.7 mV at slow, faster than
* the clamped pins could follow.
XCD1  vcm  vss daysine_cu2_4
XCD2  vcm  vss daysine_cu2_4
XCD3  vcm  vss daysine_cu2_4
XCD4  vcm  vss daysine_cu2_4
XCD5  vcm  vss daysine_cu2_4
XCD6  vcm  vss daysine_cu2_4
XCD7  vcm  vss daysine_cu2_4
XCD8  vcm  vss daysine_cu2_4

* wire estimates between blocks
Cwv1p v1p  vss 40f
Cwv1n v1n  vss 40f
Cwcm  vcm  vss 200f
Cwib1 ib1  vss 20f
Cwib2 ib2  vss 20f
.ends daysine_top
