source /opt/signoff/sdc.tcl

# CLOCK
set clk_period 2500
create_clock -name clk -period $clk_period [get_ports clk]

# DRIVE AND LOAD
# Every output reaches its level shifter through one sg13g2_buf_1, so the load is that gate and its wire.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DELAYS
# The synchronous inputs come from registers of the chip's own logic on clk, which may spend 40 % of the period
# on its side. Every output must switch within 100 ns of the clk edge that launches it, so the chain
# keeps nearly all of the 1250 ns guard to settle. guard and the sampling banks' holds change on both
# edges, so their budget counts from each of them.
set outside [at_mean_arrival clk]
set inputs [get_ports {chop_en chop_state[*] trim_d[*] trim_load int_en}]
set lag 100
set rising_outputs [get_ports {cx cy co trim[*] trk_a trk_b xsign ichop irst pavg_valid}]
set both_edge_outputs [get_ports {guard hld_a hld_b}]
set_input_delay {*}$outside -max [expr {0.4 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period - $lag}] $rising_outputs
set_output_delay {*}$outside -min 0 $rising_outputs
set_output_delay {*}$outside -max [expr {$clk_period / 2 - $lag}] $both_edge_outputs
set_output_delay {*}$outside -min 0 $both_edge_outputs
set_output_delay {*}$outside -clock_fall -add_delay -max [expr {$clk_period / 2 - $lag}] $both_edge_outputs
set_output_delay {*}$outside -clock_fall -add_delay -min 0 $both_edge_outputs

# ASYNCHRONOUS RESET
# rst_n is asynchronous. Every register that it releases holds its reset value until run rises two
# edges later, so only the spread of its release is bounded, well under one period.
set_false_path -hold -from [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr {0.4 * $clk_period}]
