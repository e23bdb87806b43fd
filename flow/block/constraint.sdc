# flopmux test block: every library cell in a chain between ports; a virtual clock times port to port paths.
current_design flopmux_block
create_clock -name vclk -period 5.0
set_input_delay 0.5 -clock vclk [all_inputs]
set_output_delay 0.5 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
