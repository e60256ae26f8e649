# kit_dec5to32: 500 MHz on CLK.
# Inputs: the macro bench (benches/macro_bench.py) changes them a quarter period after
# the falling edge, i.e. 0.75 period after the rising edge, with 0.5 ns left to the
# next rising edge; that must hold for the data and for RN's release (recovery), so the
# input delay is 75 % of the period. Outputs: 20 % of the period.
current_design kit_dec5to32

set clk_name CLK
set clk_port_name CLK
set clk_period 2.0
set clk_in_pct 0.75
set clk_out_pct 0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr $clk_period * $clk_in_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_out_pct] -clock $clk_name [all_outputs]
# the bench's 50 ps input edges
set_input_transition 0.05 [all_inputs]
# the bench's loads: 25 fF per word line, 5 fF on SO
set_load 0.025 [get_ports WL*]
set_load 0.005 [get_ports SO]
