set period 10.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# each awake bit drives the gate of one inverter in its segctl (0.4 and 0.2 um wide, about 1.5 fF)
# over a wire along the array edge
set_load 0.005 [get_ports {awake[*]}]

# ce and seg count from the mean clock arrival at the registers, which is the clock edge itself
# until the tree is built. The testbenches change the inputs half a period ahead of each rising
# edge. A minimum of 0 asks CE and A[3:2] to hold at the macro pins until the clock reaches
# keepalive's registers: 0.25 ns after CLK at slow, 0.16 ns at typical and 0.11 ns at fast
# (the mean arrival that flow/sta.tcl prints for the routed block).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {ce seg[*]}]
set_input_delay {*}$outside -max [expr {$period / 2}] $inputs
set_input_delay {*}$outside -min 0 $inputs

# AWAKE[s] feeds segctl's asynchronous NOR and must rise before the select S[s] of the access
# falls. At ss S falls 4.666 ns after CLK at the earliest (a copy of benches/access.sp at ss with
# S0 to S3 saved, CLK 50 % to S 50 %, ten accesses of segments 0 and 3 with SLEEP high and low),
# so AWAKE is due 0.5 ns before that. Its arrival counts the clock network from the clk port, as
# the macro's CLK pin sees it.
set select_fall 4.666
set awake_due [expr {$select_fall - 0.5}]
set_output_delay -clock clk 0 [get_ports {awake[*]}]
set_max_delay $awake_due -from [get_clocks clk] -to [get_ports {awake[*]}]
# awake has no hold time, because segctl holds no state
set_false_path -hold -to [get_ports {awake[*]}]

# sleep is asynchronous, so its paths to awake and to the counters' clear are bounded from the
# pin in place of a port budget, with no removal check. A release close to a clock edge may lose
# that edge's reload, so the accessed segment may sleep right after its access, which its own
# select still wakes. The bound is AWAKE's own deadline.
set_input_delay -clock clk 0 [get_ports sleep]
set_max_delay $awake_due -ignore_clock_latency -from [get_ports sleep]
set_false_path -hold -from [get_ports sleep]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
