current_design controller

# CLOCK
create_clock -name CLK -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVERS AND LOADS
set inputs [list [get_ports RST_N] [get_ports WAKE] [get_ports MODE] [get_ports CODE*]]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_load 0.01 $outputs

# PORT BUDGETS
# WAKE, MODE, CODE and RST_N are asynchronous and each goes to a synchroniser, so their budgets
# only bound the wiring. The outputs are taken as sampled by logic on CLK.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 200 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 200 $outputs
set_output_delay {*}$outside -min 0 $outputs
