current_design sleep_sequencer

set period 5.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_max_fanout 10 [current_design]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# sleep_req and the release of rst_n must arrive by the pins' setup before the rising edge.
# Each is taken by one flop (the release by the released flop's recovery and removal), and
# rst_n asserts at any time. At transistor level the pins need at most 82 ps of setup and
# no hold, and a release up to 0.3 ns after an edge is still taken at it (make pin-timing),
# so the release waits 0.4 ns after the edge before the one that is to take it. The setup
# stays at the port table's 1 ns: the routed block's clock tree delays its flops by about
# 0.45 ns at the slow corner, and the hold buffers that make that up need the room.
set pin_setup 1.0
set release_hold 0.4
set_input_delay -max [expr {$period - $pin_setup}] -clock clk [get_ports {sleep_req rst_n}]
set_input_delay -min 0 -clock clk [get_ports sleep_req]
set_input_delay -min $release_hold -clock clk [get_ports rst_n]

# The outputs drive transistor inverters inside the macro, and iso, sleep and ready move at
# the falling edge as well. ready reaches its latch through two inverters, and the latch
# closes after the latch clock's own two gates, so the macro needs it only by the edge;
# 0.1 ns is kept for the latch's setup. The load is one inverter's gate and its wire.
set_output_delay -max 0.1 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
