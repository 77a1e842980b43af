# ------------------------------------------------------------------------------
# constraints.sdc    Sequencer timing constraints
# ------------------------------------------------------------------------------

current_design sequencer

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period   500.0
set output_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_output_delay -clock clk -max [expr {$clk_period * $output_share}] [get_ports pgood]
set_output_delay -clock clk -min 0.0                              [get_ports pgood]

# rst_n is released through the two-stage synchroniser, so it needs no removal
# check against clk. Its release must still reach every flip-flop within one
# cycle, before sync_release can let the counter run.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
