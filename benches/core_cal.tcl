# Sense core calibration

source [file join [file dirname [info script]] lib corebench.tcl]

set context [bench::context core_cal]
set options [bench::options $argv {release_ns 0.2 resolution_mv 0.1 temperatures 1}]
set started [clock milliseconds]
set temperature [dict get $context temp]

# list the other temperature extremes, unless only the run temperature is asked for
set others {}
foreach extreme {-40 125} {
    if {[dict get $options temperatures] && abs($extreme - $temperature) > 1} {
        lappend others $extreme
    }
}

proc figure_name {temperature} {
    return "residual_[string map {- m} [format %g $temperature]]_mv"
}

# the trip point of one code at the run temperature, each code searched once
proc code_trip {code guess width} {
    global found resolution
    if {![dict exists $found $code]} {
        corebench::force_code $code
        dict set found $code [corebench::trip $guess $width $resolution]
    }
    return [dict get $found $code]
}

corebench::start $context core_cal.cir "* Sense core calibration"

if {[catch {
    # wiring of each output, where the core is an extraction
    set handle [open [dict get $context netlist]]
    set netlist [read $handle]
    close $handle
    set wiring {}
    if {[bench::is_flat [dict get [bench::subcircuits $netlist] sense_core]]} {
        foreach net {outp outn} {
            dict set wiring $net [expr {[bench::wiring $netlist sense_core $net] * 1e15}]
        }
        bench::say "output wiring [format %.1f [dict get $wiring outp]] fF on OUTP, [format %.1f [dict get $wiring outn]] fF on OUTN"
    } else {
        bench::say "schematic core, no output wiring"
    }

    # calibrate once from the supply ramp
    set calibration [corebench::calibrate]
    set code [dict get $calibration code]
    bench::say "calibrated to code $code in [format %.1f [dict get $calibration cycles]] cycles after reset release"

    # scale the search to the coupling of the drive into the lines
    set scale [corebench::scale_search $code [expr {[dict get $options release_ns] * 1e-9}] [dict get $options resolution_mv]]
    set gain [dict get $scale gain]
    set resolution [dict get $scale resolution]
    set opening [dict get $scale opening]
    set width [expr {0.5e-3 / $gain}]

    # every search at the run temperature first, each code searched once
    set step [expr {1.8e-3 / $gain}]
    set found {}

    # the residual at the calibrated code, and the reference current there
    set residuals {}
    set reference {}
    set result [code_trip $code [expr {$opening / 2.0}] [expr {$opening / 2.0}]]
    set residual_drive [dict get $result drive]
    set current [corebench::last_value i(vreference_meter)]
    dict set residuals $temperature [expr {[dict get $result split] * 1e3}]
    dict set reference $temperature $current
    bench::say "residual [format %.3f [dict get $residuals $temperature]] mV at $temperature C, reference current [format %.3f [expr {abs($current) * 1e6}]] uA, $corebench::trial_count transients"

    # whether the code on the residual's far side trips nearer zero, by one trial
    # Going up in code moves the trip point down by about one step. With a
    # negative residual only code - 1 can trip nearer zero, which it does if it
    # trips under the residual's magnitude; with a positive one only code + 1,
    # if it trips over minus the residual. One trial at that split decides it.
    set nearest $code
    set residual [dict get $residuals $temperature]
    set neighbour [expr {$residual < 0 ? $code - 1 : $code + 1}]
    if {$neighbour >= 0 && $neighbour <= 31} {
        set target [expr {-$residual}]
        corebench::force_code $neighbour
        set probe_trial [corebench::trial [expr {$residual_drive + ($target - $residual) * 1e-3 / $gain}]]
        set split [expr {[dict get $probe_trial split] * 1e3}]
        set decision [dict get $probe_trial decision]
        set nearer [expr {$neighbour < $code ? $decision == 1 : $decision == 0}]
        if {$nearer} {
            set nearest $neighbour
        }
        bench::say "code $neighbour trips [expr {$decision ? {under} : {over}}] [format %.3f $split] mV, [expr {$nearer ? {nearer zero than} : {no nearer zero than}}] code $code"
    }

    # the offset before trim from the two middle codes
    set middle [code_trip 16 [expr {$residual_drive + ($code - 16) * $step}] [expr {2 * $width}]]
    set below [code_trip 15 [expr {[dict get $middle drive] + $step}] $width]
    set trip16 [expr {[dict get $middle split] * 1e3}]
    set trip15 [expr {[dict get $below split] * 1e3}]
    set pretrim [corebench::offset_pretrim $trip15 $trip16]
    bench::say "trip [format %.3f $trip15] mV at code 15, [format %.3f $trip16] mV at code 16, $corebench::trial_count transients"

    # operating point at the strobe of a trial at balance, against the settled one
    # Both come from this process, so a mismatch sample is judged against its own devices.
    corebench::force_code $code
    set strobe_point [corebench::window_point $residual_drive]
    set balance [corebench::trial $residual_drive]
    set settled [corebench::settled [dict get $balance split]]
    set rows [corebench::op_rows $strobe_point $settled]
    set window [expr {([dict get $balance strobe] - [dict get $balance open]) * 1e9}]
    foreach name [dict keys $strobe_point] {
        bench::say "$name [format %.4g [dict get $strobe_point $name]] at the strobe, [format %.4g [dict get $settled $name]] settled"
    }

    # output time constant with the window held open
    set tau [expr {[corebench::time_constant [dict get $balance split]] * 1e9}]
    bench::say "output time constant [format %.3f $tau] ns, strobe [format %.3f $window] ns after EN"

    # the residual with the same code at the other temperature extremes
    foreach point $others {
        corebench::set_temperature $point
        set result [corebench::trip $residual_drive [expr {4 * $width}] $resolution]
        set current [corebench::last_value i(vreference_meter)]
        dict set residuals $point [expr {[dict get $result split] * 1e3}]
        dict set reference $point $current
        bench::say "residual [format %.3f [dict get $residuals $point]] mV at $point C, reference current [format %.3f [expr {abs($current) * 1e6}]] uA, $corebench::trial_count transients"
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

    set worst [dict get $residuals $temperature]
    set cross {}
    if {[llength $others]} {
        set cross [search::worst [lmap point $others {dict get $residuals $point}]]
    }
} message]} {
    corebench::stop
    bench::fail $message
}
corebench::stop

bench::say "[expr {([clock milliseconds] - $started) / 1000}] s, $corebench::trial_count transients"
bench::figure offset_pre_mv $pretrim
bench::figure offset_res_mv [expr {abs($worst)}]
if {$cross ne {}} {
    bench::figure offset_res_cross_mv [expr {abs($cross)}]
}
bench::figure cal_code $code %d
bench::figure cal_cycles [dict get $calibration cycles] %.1f
bench::figure nearest_code $nearest %d
bench::figure code_miss [expr {$code - $nearest}] %d
bench::figure load_dev_pct [dict get $rows load_dev_pct]
bench::figure cm_dev_mv [dict get $rows cm_dev_mv]
bench::figure sat_margin_mv [dict get $rows sat_margin_mv]
dict for {source margin} [dict get $rows margins] {
    bench::figure margin_${source}_mv $margin
}
bench::figure load_ua [expr {abs([dict get $strobe_point load_p_ua]) * 1e6}]
bench::figure settled_load_ua [expr {abs([dict get $settled load_p_ua]) * 1e6}]
bench::figure common_v [dict get $rows common_v]
bench::figure settled_common_v [dict get $rows settled_common_v]
foreach net {vbp vbu vop} {
    bench::figure ${net}_v [dict get $strobe_point ${net}_v]
    bench::figure settled_${net}_v [dict get $settled ${net}_v]
}
bench::figure dl_drop_mv [expr {[dict get $balance drop] * 1e3}]
bench::figure strobe_delay_ns $window
bench::figure tau_ns $tau
dict for {net value} $wiring {
    bench::figure wiring_${net}_ff $value
}
bench::figure strobe_tau_ratio [expr {$window / $tau}]
dict for {point residual} $residuals {
    bench::figure [figure_name $point] $residual
}
