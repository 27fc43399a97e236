# osm_demo: one clock; the race runs from launch_ff to cap_a and cap_b
# within a period.
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_delay 2.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 2.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]
