# ------------------------------------------------------------------------------
# rx_sequencer.sdc  timing constraints of the wake-up sequencer
# ------------------------------------------------------------------------------

current_design rx_sequencer

create_clock -name clk20 -period 50 [get_ports clk20]

# ------------------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.05 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# RST_N and WAKE are asynchronous to CLK20. Their fall clears every register
# at once, and on their rise each register other than the first synchroniser
# stage holds its cleared value, so they are bounded rather than timed.
set_max_delay 5 -ignore_clock_latency -from [get_ports {rst_n wake}]
set_false_path -hold -from [get_ports {rst_n wake}]

set_output_delay 0 -clock clk20 [all_outputs]
