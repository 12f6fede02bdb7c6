current_design sequencer

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [get_ports force_on]

# PORTS
set async_inputs [get_ports {pd rst_n}]
set_input_delay -clock clk -max 200 $async_inputs
set_input_delay -clock clk -min 0 $async_inputs
set_output_delay -clock clk -max 200 [get_ports force_on]
set_output_delay -clock clk -min 0 [get_ports force_on]

# pd and rst_n are asynchronous, so their hold and removal checks are cut.
# On either release every register but the first synchroniser stage already
# sees its own value at D, so a release near a clock edge can only disturb
# that stage, which is there to absorb it.
set_false_path -hold -from $async_inputs
