* ==================================================================
* daysine_clkgate.spice  Power-down clock gate on vddd
* ==================================================================
* The latch of dlclkp is transparent while clk is low, so the enable
* taken from pd changes only then and gclk never starts or ends with
* a runt phase.

.subckt daysine_clkgate clk pd gclk vddd vss

* ------------------------------------------------------------------
* Enable from pd
* ------------------------------------------------------------------
Xinv  pd  vss vss vddd vddd enable sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------
* Latch clock gate
* ------------------------------------------------------------------
Xgate clk enable vss vss vddd vddd gclk sky130_fd_sc_hd__dlclkp_1

* ------------------------------------------------------------------
* Estimated wire load
* ------------------------------------------------------------------
Cwgclk gclk vss 2f

.ends daysine_clkgate
