# ======================================================================
# report.tcl  Slack and violations of the routed block
# ======================================================================

# One corner a session, so that no clock latency mixes the two corners
set corner $::env(REPORT_CORNER)
define_corners $corner
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
}

read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(REGISTER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# ----------------------------------------------------------------------
# Constraints as read
# ----------------------------------------------------------------------

if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
          -loops -generated_clocks]} {
    error "the constraints leave a path unchecked"
}

# ----------------------------------------------------------------------
# Paths and limits
# ----------------------------------------------------------------------

report_checks -path_delay max -group_path_count 4 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 4 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators -digits 3

set setup [worst_slack -max]
set hold  [worst_slack -min]
if {abs($setup) > 1e20 || abs($hold) > 1e20} {
    error "no path is timed at $corner"
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
puts "electrical_violations = [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]"
puts "antenna_violations = [check_antennas]"
