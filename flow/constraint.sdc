# ==================================================================
# constraint.sdc  Sequencer clock, port and derate constraints
# ==================================================================

current_design daysine_seq

set period      1000.0
set settle      250.0
set async_bound 20.0
set load_pf     0.010

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------

# The falling-edge flops take data launched on the rising edge and the
# reverse. The 50 % waveform times those paths over half a period, and
# no exception widens them.
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_max_fanout 10 [current_design]

# ------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------

# pd and gain change with no relation to clk, so a hold or removal
# check against clk would mean nothing. A max delay that ignores clock
# latency still bounds their wiring, at a small part of the half period.
set asynchronous [get_ports {pd gain[*]}]
set_max_delay $async_bound -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------

# Each output is held to both clock edges, so whichever edge launched
# it, it settles within half a period less the time that the level
# shifters, decoders and switches keep for themselves.
set_load $load_pf [all_outputs]
set_output_delay -clock clk -max $settle [all_outputs]
set_output_delay -clock clk -max $settle -clock_fall -add_delay [all_outputs]
set_output_delay -clock clk -min 0 -add_delay [all_outputs]
set_output_delay -clock clk -min 0 -clock_fall -add_delay [all_outputs]

# ------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
