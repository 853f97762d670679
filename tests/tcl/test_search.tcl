# Search tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root benches lib search.tcl]

proc rising {trip x} { expr {$x >= $trip ? 1 : 0} }
proc falling {trip x} { expr {$x >= $trip ? 0 : 1} }
proc garbled {x} { expr {$x < 0.25 ? 0 : ($x > 0.75 ? 1 : "x")} }
proc counted {x} { incr ::calls; expr {$x >= 0.3 ? 1 : 0} }

# bisect both polarities off centre
harness::near "trip rising at 0.3" [search::trip {rising 0.3} 0.0 1.0 1e-4] 0.3 1e-4
harness::near "trip falling at 0.7" [search::trip {falling 0.7} 0.0 1.0 1e-4] 0.7 1e-4
harness::near "trip negative window" [search::trip {rising -2.25} -3.0 -1.0 1e-3] -2.25 1e-3

# refuse windows without a trip point
harness::raises "trip refuses a window that decides alike" {search::trip {rising 2.0} 0.0 1.0 1e-3} {no trip point}
harness::raises "trip refuses a reversed window" {search::trip {rising 0.5} 1.0 0.0 1e-3} {bad window}

# refuse garbled decisions
harness::raises "trip refuses a garbled end" {search::trip garbled 0.0 0.5 1e-3} {not 0 or 1}
harness::raises "trip refuses a garbled middle" {search::trip garbled 0.0 1.0 1e-3} {not 0 or 1}
harness::raises "trip stops at its trial limit" {search::trip {rising 0.3} 0.0 1.0 1e-9 5} {no convergence}

# bound the trials
set ::calls 0
search::trip counted 0.0 1.0 1e-3
harness::check "trip takes about log2 trials" [expr {$::calls <= 12}] "($::calls calls)"

# step out from a guess on either side of the trip point
set ::calls 0
lassign [search::step_out counted 0.0 0.01 2.0] low high
harness::check "step out holds a trip point above the guess" [expr {$low < 0.3 && $high >= 0.3}] "($low $high)"
harness::check "step out takes one decision a step" [expr {$::calls <= 6}] "($::calls calls)"
lassign [search::step_out {rising -0.7} 0.1 0.01 2.0] low high
harness::check "step out holds a trip point below the guess" [expr {$low < -0.7 && $high >= -0.7}] "($low $high)"
lassign [search::step_out {rising 0.3} 0.3 0.01 2.0] low high
harness::check "step out keeps a window that holds the trip point" [expr {abs($low - 0.29) < 1e-12 && abs($high - 0.31) < 1e-12}] "($low $high)"
harness::raises "step out stops at its maximum" {search::step_out {rising 5.0} 0.0 0.05 1.0} {no trip point within}
harness::raises "step out refuses a falling decision" {search::step_out {falling 0.3} 0.3 0.05 1.0} {must rise}
harness::raises "step out refuses a garbled decision" {search::step_out garbled 0.5 0.2 2.0} {not 0 or 1}
harness::raises "step out refuses a zero width" {search::step_out {rising 0.3} 0.0 0.0 1.0} {bad width}

# worst by magnitude, both orders
harness::check "worst negative last" [expr {[search::worst {2.0 -5.0}] == -5.0}]
harness::check "worst negative first" [expr {[search::worst {-5.0 2.0}] == -5.0}]
harness::check "worst positive first" [expr {[search::worst {5.0 -2.0 1.0}] == 5.0}]
harness::check "worst positive last" [expr {[search::worst {1.0 -2.0 5.0}] == 5.0}]
harness::raises "worst refuses a garbled value" {search::worst {1.0 abc 2.0}} {not a number}
harness::raises "worst refuses a garbled first value" {search::worst {abc}} {not a number}
harness::raises "worst refuses an empty list" {search::worst {}} {no values}

harness::finish
