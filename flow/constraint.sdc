current_design controller

create_clock -name clk -period 10.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# every control input at the datasheet's set-up of 4.5 ns and hold of 1.0 ns;
# the enable latch alone takes 2.6 ns from D to Q into 50 fF in the slow library
set inputs [get_ports {EN WE SLEEP RST_N}]
set_input_delay -clock clk -max 5.5 $inputs
set_input_delay -clock clk -min 1.0 $inputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs

# the core needs RDEN and WREN settled when CLK rises
set outputs [all_outputs]
set_load 0.05 $outputs
set_output_delay -clock clk -max 0.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
