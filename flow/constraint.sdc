current_design sequencer

set clk_period 312.5
create_clock -name clk -period $clk_period [get_ports clk]

# The benches move MODE and RST_N between 20 ns after a rising edge of CLK and the next falling edge.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {mode rst_n}]
set_input_delay -clock clk -min 20 [get_ports {mode rst_n}]

# Every output must reach the phase drivers within 5 ns of the edge that launches it, on either edge.
set output_budget 5
set_output_delay -clock clk -max [expr {$clk_period / 2 - $output_budget}] [all_outputs]
set_output_delay -clock clk -max [expr {$clk_period / 2 - $output_budget}] -clock_fall -add_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -min 0 -clock_fall -add_delay [all_outputs]
set_load 0.02 [all_outputs]
