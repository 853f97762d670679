# Sense core supply and common-mode rejection

source [file join [file dirname [info script]] lib corebench.tcl]

set context [bench::context core_psr]
set options [bench::options $argv {release_ns 5 quiet_release_ns 0.2 resolution_mv 0.1 common_mv -150}]
set started [clock milliseconds]
set release [expr {[dict get $options release_ns] * 1e-9}]
# Trials without ripple start at rest, so their precharge is released early.
# The ripple runs from the start of a trial, and the release waits for it.
set quiet [expr {[dict get $options quiet_release_ns] * 1e-9}]
set target [expr {[dict get $options common_mv] * 1e-3}]

corebench::start $context core_psr.cir "* Sense core supply and common-mode rejection"
set pair_vds [dict get [corebench::op_vectors] pair_n_vds]
set pair_vdsat [dict get [corebench::op_vectors] pair_n_vdsat]
set pair_vectors [list [lindex [dict get $pair_vds vectors] 0 0] [lindex [dict get $pair_vdsat vectors] 0 0]]
if {[catch {
    # calibrate once from the supply ramp
    set calibration [corebench::calibrate]
    set code [dict get $calibration code]
    bench::say "calibrated to code $code in [format %.1f [dict get $calibration cycles]] cycles after reset release"

    # find the baseline at the calibrated code
    # The two trials of the gain open the baseline's window too.
    corebench::set_condition $quiet
    corebench::force_code $code
    set opening 4e-3
    set gain [corebench::gain 0.0 $opening]
    set resolution [expr {[dict get $options resolution_mv] * 1e-3 / $gain}]
    set width [expr {0.5e-3 / $gain}]
    set baseline [corebench::trip [expr {$opening / 2.0}] [expr {$opening / 2.0}] $resolution]
    set baseline_mv [expr {[dict get $baseline split] * 1e3}]
    set strobe [expr {[dict get [corebench::trial [dict get $baseline drive]] strobe] - $quiet + $release}]
    bench::say "baseline trip [format %.3f $baseline_mv] mV, strobe [format %.3f [expr {($strobe - $release) * 1e9}]] ns after release"

    # check that a falling ripple edge lands between release and strobe
    corebench::set_condition $release
    set phases {0 90 180 270}
    set inside {}
    foreach phase $phases {
        if {[llength [corebench::falling_edges $phase $release $strobe]]} {
            lappend inside $phase
        }
    }
    if {![llength $inside]} {
        error "no ripple phase puts a falling edge between release and strobe"
    }
    bench::say "falling ripple edge between release and strobe at phases $inside"

    # search each ripple phase
    set shifts {}
    foreach phase $phases {
        corebench::set_condition $release $phase
        set result [corebench::trip [dict get $baseline drive] [expr {2 * $width}] $resolution]
        set shift [expr {[dict get $result split] * 1e3 - $baseline_mv}]
        dict set shifts $phase $shift
        dict set drives $phase [dict get $result drive]
        bench::say "phase $phase: shift [format %.3f $shift] mV, $corebench::trial_count transients"
    }
    set worst [search::worst [dict values $shifts]]
    foreach phase $phases {
        if {[dict get $shifts $phase] == $worst} {
            set worst_phase $phase
            break
        }
    }

    # probe the pair at the worst phase
    corebench::set_condition $release $worst_phase
    lassign [corebench::probe [dict get $drives $worst_phase] $pair_vectors] vds vdsat
    set vds [bench::combine $pair_vds [list $vds]]
    set vdsat [bench::combine $pair_vdsat [list $vdsat]]

    # lower the line common mode by a common drive step, corrected up to five times
    # The lines' response to a common step is not linear, so the first
    # corrections can leave it 2 mV off at the fast corners. Later
    # corrections take a straight line through the last two steps, because
    # the proportional one swung between -147.7 and -152.2 mV at fs_hot.
    set common [expr {$target / $gain}]
    set previous {}
    for {set pass 0} {$pass < 6} {incr pass} {
        corebench::set_condition $quiet {} $common
        set level [dict get [corebench::trial [dict get $baseline drive]] common]
        bench::say "common step [format %.3f $common] V gives [format %.1f [expr {$level * 1e3}]] mV"
        if {abs($level - $target) < 2e-3} {
            break
        }
        set next [expr {$common * $target / $level}]
        if {$previous ne {} && [lindex $previous 1] != $level} {
            lassign $previous last_common last_level
            set next [expr {$common + ($target - $level) * ($common - $last_common) / ($level - $last_level)}]
        }
        set previous [list $common $level]
        set common $next
    }
    if {abs($level - $target) >= 2e-3} {
        error "the line common mode reached [format %.1f [expr {$level * 1e3}]] mV, not [dict get $options common_mv] mV"
    }
    set result [corebench::trip [dict get $baseline drive] [expr {4 * $width}] $resolution]
    set common_shift [expr {[dict get $result split] * 1e3 - $baseline_mv}]
} message]} {
    corebench::stop
    bench::fail $message
}
corebench::stop

bench::say "[expr {([clock milliseconds] - $started) / 1000}] s, $corebench::trial_count transients"
bench::figure ripple_shift_mv [expr {abs($worst)}]
bench::figure cm_shift_mv [expr {abs($common_shift)}]
bench::figure baseline_mv $baseline_mv
bench::figure cal_code $code %d
foreach phase $phases {
    bench::figure shift_${phase}_mv [dict get $shifts $phase]
}
bench::figure worst_phase $worst_phase %d
bench::figure pair_margin_mv [expr {($vds - $vdsat) * 1e3}]
bench::figure common_mv [expr {$level * 1e3}]
