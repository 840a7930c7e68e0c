set clk_period 10.0
set io_delay [expr {0.3 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# each awake bit drives the gate of one inverter in its segctl (0.4 and 0.2 um wide, about 1.5 fF)
# over a wire along the array edge
set_load 0.005 [get_ports {awake[*]}]

# sleep clears asynchronously, but its release must meet the clock as ce and seg do, so recovery
# is timed against the 3 ns input delay and removal against a change right at the clock edge
set inputs [get_ports {ce seg[*] sleep}]
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $io_delay [get_ports {awake[*]}]
set_output_delay -clock clk -min 0 [get_ports {awake[*]}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
