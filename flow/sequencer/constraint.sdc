# ------------------------------------------------------------------------------
# constraint.sdc : wake-up sequencer timing, 80 MHz clock
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# The flow reads the period for synthesis from the clk_period line.
set clk_period 12.5
set outputs    [get_ports {BIAS_EN CMFB_RST SAMPLE_EN READY}]

# Clock
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK PD}]
set_load 0.01 $outputs

# Outputs, counted from the registers' mean clock arrival once the tree is built
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# PD is asynchronous to CLK. Its assertion resets the synchroniser at once and
# its release is retimed by the synchroniser's two stages, so its paths are
# bounded to one period instead of being timed against a CLK edge, and hold
# and removal from PD are not checked.
set_input_delay 0.0 -clock clk [get_ports PD]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]
