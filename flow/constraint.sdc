current_design etalif_counter

# CLOCKS
create_clock -name clk -period 61.1 [get_ports clk]

# osc is timed at 40 MHz, the fastest oscillation of the self-checking testbench.
create_clock -name osc -period 25.0 [get_ports osc]

# Every crossing between the domains goes through a two-flop synchroniser, and the count is read
# after the osc domain has stopped.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks osc]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# rst_n and test are taken as launched by the reference clock of the test controller.
set_input_delay 12.0 -clock clk [get_ports {rst_n test}]
set_output_delay 12.0 -clock clk [all_outputs]
