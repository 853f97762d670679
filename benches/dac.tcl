# Trim DAC transfer

source [file join [file dirname [info script]] lib corebench.tcl]

set context [bench::context dac]
set options [bench::options $argv {release_ns 0.2 resolution_mv 0.05}]
set started [clock milliseconds]

# start the sense core with its logic
corebench::start $context dac.cir "* Trim DAC transfer"
corebench::set_condition [expr {[dict get $options release_ns] * 1e-9}]

# search every code
if {[catch {
    set found [corebench::code_trips [dict get $options resolution_mv]]
    set trips [dict get $found trips]
    set drives [dict get $found drives]

    # probe the balance point at code 16
    corebench::force_code 16
    set point [corebench::window_point [lindex $drives 16]]
    set figures [corebench::dac_figures $trips]
} message]} {
    corebench::stop
    bench::fail $message
}
corebench::stop

bench::say "trips (mV, code 0 to 31): [lmap trip $trips {format %.2f $trip}]"
bench::say "centre [format %.3f [dict get $figures middle]] mV, [expr {([clock milliseconds] - $started) / 1000}] s, $corebench::trial_count transients"
bench::figure step_mv [dict get $figures step]
bench::figure range_mv [dict get $figures range]
bench::figure trip15_mv [lindex $trips 15]
bench::figure trip16_mv [lindex $trips 16]
bench::figure load_current_ua [expr {abs([dict get $point load_p_ua]) * 1e6}]
bench::figure aux_headroom_mv [expr {(abs([dict get $point aux_p_vds]) - abs([dict get $point aux_p_vdsat])) * 1e3}]
