# Blume logic constraints

source /opt/signoff/sdc.tcl

current_design blume_logic

# Clock
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [list [get_ports cmp] [get_ports cal_skip] [get_ports trim_load] [get_ports trim_in*]]
set_driving_cell -lib_cell sg13g2_buf_4 [concat $inputs [get_ports rst_n]]
set_load 0.01 [all_outputs]

# Port budgets from the tree's mean arrival
set outside [at_mean_arrival clk]

# The comparator's answer and the host's trim and mode inputs are launched by this clock and
# pass a level-down shifter, so they are given half the period
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0 $inputs

# Every output is registered and drives a level-up shifter and a switch driver, which must
# settle within the remaining three quarters of the period
set_output_delay {*}$outside -max [expr {0.25 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The power-on reset is asynchronous to the clock. Its release keeps a bound of a third of
# the period and has no removal check.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr {$clk_period / 3}]
set_false_path -hold -from [get_ports rst_n]
