* ==================================================================
* daysine_seq_cosim.spice  Sequencer gate netlist in Icarus via d_cosim
* ==================================================================
* The same gate netlist as daysine_seq.spice, simulated as logic by
* the model daysine_seq_logic, which the bench defines with the path
* of the compiled netlist (make seq). Its pins see the kit's cells:
* the inputs carry the pin capacitance of the cells they drive, and
* every output leaves through an inv_1 or a buf_1, whose output stage
* is that of the _1 flops that drive these nets in the kit-cell view.
* The logic gives the pins that reset high inverted, so they pass an
* inv_1 (benches/seq_cosim.v).

.subckt daysine_seq clk pd gain0 gain1 gain2 sel1 sel2 sel3 sel4 pol hold1 hold2
+ gainq0 gainq1 gainq2 ready vddd vss

* ------------------------------------------------------------------
* Input pins
* ------------------------------------------------------------------
* Liberty pin capacitance: 25 flop clocks of 1.8 fF, the pd inverter,
* one synchroniser flop input for each gain bit
Cclk   clk   vss 44.6f
Cpd    pd    vss 3.1f
Cg0    gain0 vss 2.0f
Cg1    gain1 vss 2.0f
Cg2    gain2 vss 2.0f

* threshold at half of vddd, so that no edge passes through an
* unknown state into the flops
Ain    [clk pd gain0 gain1 gain2] [dclk dpd dg0 dg1 dg2] daysine_seq_in
.model daysine_seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* ------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------
Alogic [dclk dpd dg0 dg1 dg2]
+      [ds1b ds2b ds3b ds4b dpol dh1b dh2b dq0 dq1 dq2 drdy] daysine_seq_logic

* ------------------------------------------------------------------
* Output stages
* ------------------------------------------------------------------
* 100 ps edges, about those of a flop's internal node
Aout   [ds1b ds2b ds3b ds4b dpol dh1b dh2b dq0 dq1 dq2 drdy]
+      [ns1b ns2b ns3b ns4b npol nh1b nh2b nq0 nq1 nq2 nrdy] daysine_seq_out
.model daysine_seq_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

XI1    ns1b vss vss vddd vddd sel1   sky130_fd_sc_hd__inv_1
XI2    ns2b vss vss vddd vddd sel2   sky130_fd_sc_hd__inv_1
XI3    ns3b vss vss vddd vddd sel3   sky130_fd_sc_hd__inv_1
XI4    ns4b vss vss vddd vddd sel4   sky130_fd_sc_hd__inv_1
XBP    npol vss vss vddd vddd pol    sky130_fd_sc_hd__buf_1
XIH1   nh1b vss vss vddd vddd hold1  sky130_fd_sc_hd__inv_1
XIH2   nh2b vss vss vddd vddd hold2  sky130_fd_sc_hd__inv_1
XBQ0   nq0  vss vss vddd vddd gainq0 sky130_fd_sc_hd__buf_1
XBQ1   nq1  vss vss vddd vddd gainq1 sky130_fd_sc_hd__buf_1
XBQ2   nq2  vss vss vddd vddd gainq2 sky130_fd_sc_hd__buf_1
XBR    nrdy vss vss vddd vddd ready  sky130_fd_sc_hd__buf_1

.ends daysine_seq
