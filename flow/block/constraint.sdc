# uts_block: 500 MHz on CLK (2.0 ns), the macro's clock (spec clocks.block_period_ns).
current_design uts_block

set clk_name CLK
set clk_port_name CLK
set clk_period 2.0

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

# inputs arrive 40 % of the period after the rising edge (they come from flops of the
# same clock, whose insertion delay is about this block's own: 0.5 ns at tt, 0.75 ns
# at ss); outputs are due 20 % of the period before the next edge
set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr $clk_period * 0.4] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * 0.2] -clock $clk_name [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]
# the clock network's slews within the lowest CLK max_transition of our clocked cells at
# any corner (their Liberty states it per cell and corner, from the chain bench:
# reports/chain.md); spec sdc.block.clock_max_transition_ns
set_max_transition 0.15 -clock_path [get_clocks $clk_name]
