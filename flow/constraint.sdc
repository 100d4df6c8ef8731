# ==============================================================================
# constraint.sdc    clock and port constraints, sram_sequencer
# ==============================================================================

current_design sram_sequencer

set clock_period  10.0
set input_delay    2.0
set output_delay   2.0
set output_load    0.010

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The reset is released by a register on the rising edge in every bench, so
# rst_n is timed like the other inputs and its recovery and removal are checked.
set data_inputs [all_inputs -no_clocks]
set_input_delay  $input_delay  -clock clk $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs

set_output_delay $output_delay -clock clk [all_outputs]
set_load         $output_load  [all_outputs]
