# ==============================================================================
# timing.tcl    routed sequencer timing at one Liberty corner
# ==============================================================================

read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design sram_sequencer
read_sdc     $::env(TIMING_SDC)
read_spef    $::env(TIMING_SPEF)

set sta_recovery_removal_checks_enabled 1
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ------------------------------------------------------------------------------
# Output skew
# ------------------------------------------------------------------------------
# The window output is timed from the rising clock edge only, because its
# falling-edge clear is not what the wordline gate waits for.
puts "== access outputs latest"
report_checks -path_delay max -digits 4 \
    -to [get_ports {addr_q[*] we_q din_q[*]}]
puts "== wl_en earliest"
report_checks -path_delay min -digits 4 \
    -rise_from [get_clocks clk] -rise_to [get_ports wl_en]
