current_design encoder

# 4 MHz sequencer clock
set clk_period 250.0
set io_share 0.2
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# latch outputs and CAP arrive after the rising edge that starts a phase
set_input_delay [expr {$clk_period * $io_share}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
