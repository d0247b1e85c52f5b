# Decimation filter, 50 MHz on clk
current_design decimator

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports din]
set_load 0.01 [all_outputs]

# port budgets, from the tree's mean arrival once it is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The modulator's dout settles 1 to 2 ns after a rising edge and holds to the next one, so din
# gets its own window; the register that takes it is on the falling edge.
set_input_delay {*}$outside -max 2.5 [get_ports din]
set_input_delay {*}$outside -min 1.0 [get_ports din]
set_input_delay {*}$outside -max 4.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.5 [get_ports rst_n]

set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
