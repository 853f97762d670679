# Sense core calibration

source [file join [file dirname [info script]] lib corebench.tcl]

set context [bench::context core_cal]
set options [bench::options $argv {release_ns 2 resolution_mv 0.05}]
set started [clock milliseconds]
set temperature [dict get $context temp]

# list the other temperature extremes
set others {}
foreach extreme {-40 125} {
    if {abs($extreme - $temperature) > 1} {
        lappend others $extreme
    }
}

proc figure_name {temperature} {
    return "residual_[string map {- m} [format %g $temperature]]_mv"
}

corebench::start $context core_cal.cir "* Sense core calibration"
if {[catch {
    # calibrate once from the supply ramp
    set calibration [corebench::calibrate]
    set code [dict get $calibration code]
    bench::say "calibrated to code $code in [format %.1f [dict get $calibration cycles]] cycles after reset release"

    # scale the search to the coupling of the drive into the lines
    corebench::set_condition [expr {[dict get $options release_ns] * 1e-9}]
    corebench::force_code 16
    set gain [corebench::gain]
    set resolution [expr {[dict get $options resolution_mv] * 1e-3 / $gain}]
    set width [expr {0.5e-3 / $gain}]

    # find the offset before trim from the two middle codes
    set middle [corebench::trip 0.0 [expr {8 * $width}] $resolution]
    corebench::force_code 15
    set below [corebench::trip [expr {[dict get $middle drive] + 1.8e-3 / $gain}] $width $resolution]
    set trip16 [expr {[dict get $middle split] * 1e3}]
    set trip15 [expr {[dict get $below split] * 1e3}]
    set pretrim [corebench::offset_pretrim $trip15 $trip16]
    bench::say "trip [format %.3f $trip15] mV at code 15, [format %.3f $trip16] mV at code 16"

    # measure the residual at the calibrated code, here and at the other extremes
    corebench::force_code $code
    set residuals {}
    set reference {}
    foreach point [concat [list $temperature] $others] {
        if {$point != $temperature} {
            corebench::set_temperature $point
        }
        set result [corebench::trip 0.0 [expr {4 * $width}] $resolution]
        lassign [corebench::probe [dict get $result drive] {i(vreference_meter)}] current
        set residual [expr {[dict get $result split] * 1e3}]
        dict set residuals $point $residual
        dict set reference $point $current
        bench::say "residual [format %.3f $residual] mV at $point C, reference current [format %.3f [expr {abs($current) * 1e6}]] uA, $corebench::trial_count transients"
    }

    # check the devices followed the temperature
    # The reference resistor drifts by about 8% over 165 K, so less than 1% means the change did not reach the devices.
    set base [dict get $reference $temperature]
    foreach point $others {
        set drift [expr {abs([dict get $reference $point] / $base - 1)}]
        if {$drift < 0.01} {
            error "the reference current moved by [format %.2g [expr {$drift * 100}]]% from $temperature C to $point C"
        }
    }
    set worst [search::worst [dict values $residuals]]
    set cross [search::worst [lmap point $others {dict get $residuals $point}]]
} message]} {
    corebench::stop
    bench::fail $message
}
corebench::stop

bench::say "[expr {([clock milliseconds] - $started) / 1000}] s, $corebench::trial_count transients"
bench::figure offset_pre_mv $pretrim
bench::figure offset_res_mv [expr {abs($worst)}]
bench::figure offset_res_cross_mv [expr {abs($cross)}]
bench::figure cal_code $code %d
bench::figure cal_cycles [dict get $calibration cycles] %.1f
dict for {point residual} $residuals {
    bench::figure [figure_name $point] $residual
}
