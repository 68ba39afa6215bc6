# Timing constraints for tomtick_ctrl
source /opt/signoff/sdc.tcl

current_design tomtick_ctrl

# Clock
create_clock -name clk -period 1000 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set control_inputs [get_ports {start rst_n az_mode}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {start rst_n az_mode crossing}]
set_load 0.01 [all_outputs]

# Port budgets
# The bench drives start from done through one gate, and releases rst_n
# between clock edges. az_mode only changes between frames, but it is given
# the budget of start rather than a false path.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 5.0 $control_inputs
set_input_delay {*}$outside -min 0.1 $control_inputs
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Comparator crossing
# The comparator switches at any time against the clock and feeds the
# two-flop synchroniser, so the clocked check is replaced by a 5 ns bound on
# the wire to the first stage (0.5 % of a count) and hold is not checked.
set_input_delay -clock clk 0.0 [get_ports crossing]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports crossing]
set_false_path -hold -from [get_ports crossing]
