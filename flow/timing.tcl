# ------------------------------------------------------------------
# timing.tcl  slack and idle power of the routed sequencer
# ------------------------------------------------------------------

# Design
foreach library $::env(TIMING_LIBERTY) {
    read_liberty $library
}
read_verilog $::env(TIMING_NETLIST)
link_design sequencer
read_spef $::env(TIMING_SPEF)

# Constraints
# The budgets count from the built tree at this corner alone.
set ::clock_tree_built 1
source $::env(TIMING_SDC)

# Slack
report_units
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Worst paths, for the reader
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# Idle power
# No input toggles, so only the clock tree and the register clock pins draw.
set_power_activity -input -activity 0.0
report_power -digits 4
