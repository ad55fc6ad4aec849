# Combinational block: a virtual clock bounds input-to-output paths.
current_design ils_tally
set period 10.0
create_clock -name vclk -period $period
set_input_delay  [expr {0.2 * $period}] -clock vclk [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
