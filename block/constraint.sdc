# ugm_latch_array constraints
current_design ugm_latch_array

set clk_period 10.0
set io_delay 2.0

create_clock -name clk -period $clk_period [get_ports CLK]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# bit cells are characterised with VVSS at 0 V; the footer slows them by at most the 5% delay_loss limit
set_timing_derate -late -cell_delay 1.05 [get_cells bit_*]
