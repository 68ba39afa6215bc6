# Timing of the routed tomtick_ctrl at one corner, as sign-off times it
set_cmd_units -time ns -capacitance pF
set sta_recovery_removal_checks_enabled 1

foreach liberty $::env(TOMTICK_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(TOMTICK_NETLIST)
link_design tomtick_ctrl
read_spef $::env(TOMTICK_SPEF)

set ::clock_tree_built 1
read_sdc $::env(TOMTICK_SDC)

# Constraint check
# An unconstrained endpoint or port would leave paths out of the worst slack.
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if {[string trim $problems] ne ""} {
    puts $problems
    error "check_setup is not clean"
}

# Worst slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
