# kit_dec5to32: 500 MHz on CLK, 20 % of the period for input and output paths
current_design kit_dec5to32

set clk_name CLK
set clk_port_name CLK
set clk_period 2.0
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
# the bench's loads: 25 fF per word line, 5 fF on SO
set_load 0.025 [get_ports WL*]
set_load 0.005 [get_ports SO]
