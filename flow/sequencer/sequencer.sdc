current_design sleep_sequencer

set period 5.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_max_fanout 10 [current_design]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# sleep_req and rst_n come from host registers on clk: they settle within 40% of the
# period and may change right at the edge. rst_n asserts at any time, but the host
# releases it from such a register, so its release is timed by recovery and removal.
set_input_delay -max [expr {0.4 * $period}] -clock clk [get_ports {sleep_req rst_n}]
set_input_delay -min 0 -clock clk [get_ports {sleep_req rst_n}]

# the outputs drive transistor inverter chains inside the macro, which get a fifth of the
# period before the ready latch closes; the load is one such inverter's gate and its wire
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
