# Reduction tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root benches lib corebench.tcl]

# build trips that fall 1.8 mV a code from 27.9 mV, with one wide step
proc ramp {{wide_code {}} {wide 0.0}} {
    set trips {}
    set trip 27.9
    for {set code 0} {$code < 32} {incr code} {
        lappend trips $trip
        set trip [expr {$trip - 1.8 - ($code == $wide_code ? $wide : 0.0)}]
    }
    return $trips
}

# step and range of an even ramp
set figures [corebench::dac_figures [ramp]]
harness::near "even step" [dict get $figures step] 1.8 1e-9
harness::near "even middle" [dict get $figures middle] 0.0 1e-9
harness::near "even range" [dict get $figures range] 27.9 1e-9

# pick the widest step, wider or narrower, both directions
harness::near "wide step" [dict get [corebench::dac_figures [ramp 10 0.7]] step] 2.5 1e-9
harness::near "wide step at the top" [dict get [corebench::dac_figures [ramp 30 0.7]] step] 2.5 1e-9
harness::near "reversed step counts by magnitude" [dict get [corebench::dac_figures [ramp 10 -3.8]] step] 2.0 1e-9
harness::near "rising trips give the same step" [dict get [corebench::dac_figures [lreverse [ramp 10 0.7]]] step] 2.5 1e-9

# take the smaller side of the range
set shifted [lmap trip [ramp] {expr {$trip + 3.0}}]
set trips [lreplace $shifted 0 0 [expr {[lindex $shifted 0] - 2.0}]]
set figures [corebench::dac_figures $trips]
harness::near "shifted middle" [dict get $figures middle] 3.0 1e-9
harness::near "range from the low end" [dict get $figures range] 25.9 1e-9
set trips [lreplace $shifted 31 31 [expr {[lindex $shifted 31] + 2.0}]]
harness::near "range from the high end" [dict get [corebench::dac_figures $trips] range] 25.9 1e-9

# refuse short or garbled lists
harness::raises "refuse 31 trips" {corebench::dac_figures [lrange [ramp] 0 30]} {31 trip points}
harness::raises "refuse a garbled trip" {corebench::dac_figures [lreplace [ramp] 7 7 nan_mv]} {not a number}

# offset before trim from the middle codes
harness::near "offset both positive" [corebench::offset_pretrim 3.0 1.0] 2.0 1e-12
harness::near "offset both negative" [corebench::offset_pretrim -1.0 -3.0] 2.0 1e-12
harness::near "offset straddling zero" [corebench::offset_pretrim 1.0 -3.0] 1.0 1e-12
harness::raises "offset refuses a garbled trip" {corebench::offset_pretrim 1.0 {}} {not a number}

# ripple levels inside 1.62 to 1.98 V
foreach {vdd low high} {1.8 -0.05 0.05 1.62 0.0 0.1 1.98 -0.1 0.0} {
    lassign [corebench::ripple_levels $vdd] got_low got_high
    harness::near "ripple low at $vdd V" $got_low $low 1e-9
    harness::near "ripple high at $vdd V" $got_high $high 1e-9
}

# falling ripple edges between release at 20 ns and a strobe 2.5 ns later
set corebench::timing [corebench::timeline 20e-9]
set strobe 22.5e-9
harness::check "no falling edge at phase 0" [expr {[llength [corebench::falling_edges 0 20e-9 $strobe]] == 0}]
harness::check "no falling edge at phase 90" [expr {[llength [corebench::falling_edges 90 20e-9 $strobe]] == 0}]
set edges [corebench::falling_edges 180 20e-9 $strobe]
harness::check "one falling edge at phase 180" [expr {[llength $edges] == 1}] "($edges)"
harness::near "phase 180 edge at SAE" [lindex $edges 0] 20.65e-9 1e-12
set edges [corebench::falling_edges 270 20e-9 $strobe]
harness::near "phase 270 edge 1.25 ns after SAE" [lindex $edges 0] 21.9e-9 1e-12

harness::finish
