# Trim DAC transfer

source [file join [file dirname [info script]] lib corebench.tcl]

set context [bench::context dac]
set options [bench::options $argv {release_ns 2 resolution_mv 0.05}]
set started [clock milliseconds]

# start the sense core with its logic
corebench::start $context dac.cir "* Trim DAC transfer"
corebench::set_condition [expr {[dict get $options release_ns] * 1e-9}]

# scale the search to the coupling of the drive into the lines
corebench::force_code 16
set gain [corebench::gain]
set resolution [expr {[dict get $options resolution_mv] * 1e-3 / $gain}]
bench::say "drive gain [format %.3f $gain] V/V, drive resolution [format %.3g $resolution] V"

# search every code, each from the one before
# Going up in code moves the trip point down by about one step.
set trips {}
set drives {}
set guess 0.1
set width [expr {0.25e-3 / $gain}]
set step [expr {-1.8e-3 / $gain}]
if {[catch {
    for {set code 0} {$code < 32} {incr code} {
        corebench::force_code $code
        set result [corebench::trip $guess [expr {$code == 0 ? 8 * $width : $width}] $resolution]
        set drive [dict get $result drive]
        set trip [expr {[dict get $result split] * 1e3}]
        if {$code > 0} {
            set step [expr {$drive - [lindex $drives end]}]
        }
        lappend trips $trip
        lappend drives $drive
        set guess [expr {$drive + $step}]
        bench::say "code $code: trip [format %.3f $trip] mV after $corebench::trial_count transients"
    }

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
