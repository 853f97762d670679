# Timing and routing figures of the routed block

# Load the routed block and its parasitics at both corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach file $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $file
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Check that every path is constrained
check_setup -verbose

# Report the worst paths of each corner
set setup {}
set hold {}
foreach corner $::env(CORNERS) {
    lappend setup [sta::worst_slack -corner $corner -max]
    lappend hold [sta::worst_slack -corner $corner -min]
    puts "flow: $corner corner, setup slack [format %.4f [lindex $setup end]] ns,\
        hold slack [format %.4f [lindex $hold end]] ns"
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}

# Count routing and antenna violations
# The router writes one 'violation type' line for each marker and leaves the report empty when clean.
set handle [open $::env(REPORTS_DIR)/5_route_drc.rpt]
set routing [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
set antenna [check_antennas]
puts "flow: $routing routing violations, $antenna nets with antenna violations"

puts "violations = [expr {$routing + $antenna}]"
puts "setup_slack_ns = [format %.4f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.4f [tcl::mathfunc::min {*}$hold]]"
