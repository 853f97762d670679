# ngspice pipe tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root benches lib spicepipe.tcl]

set cases [file join $harness::root tests cases]
set chan [spicepipe::start [file join $cases rc.cir]]
spicepipe::run $chan run
puts "spicepipe: RC transient done"

# check the RC answers, tau is 1 us after the step at 10 ns
harness::near "half level at tau ln 2" [spicepipe::measure $chan t_half "WHEN v(out)=0.5 RISE=1"] [expr {10.001e-9 + 1e-6 * log(2)}] 5e-9
harness::near "level at one tau" [spicepipe::measure $chan v_tau "FIND v(out) AT=1.01u"] [expr {1 - exp(-1)}] 2e-3
harness::near "level at three tau" [spicepipe::measure $chan v_tau3 "FIND v(out) AT=3.01u"] [expr {1 - exp(-3)}] 2e-3
harness::near "value of an expression" [spicepipe::value $chan "v(in)\[length(time)-1\]"] 1.0 1e-9

# refuse a failed measure instead of keeping the old value
spicepipe::measure $chan again "WHEN v(out)=0.5 RISE=1"
harness::raises "failed measure raises" {spicepipe::measure $chan again "WHEN v(out)=2 RISE=1"} {measure again failed}
harness::raises "missing vector raises" {spicepipe::value $chan nothing_here} {no value}
harness::raises "failed command raises" {spicepipe::run $chan "meas tran broken WHEN v(nowhere)=1"} {failed}
spicepipe::stop $chan

# operating point stepping, failed unless a later method completed
set recovered {"Note: Starting dynamic gmin stepping" "Warning: Dynamic gmin stepping failed" "Note: Starting true gmin stepping" "Note: True gmin stepping completed"}
harness::check "stepping that recovers is accepted" [expr {[llength [spicepipe::check op $recovered]] == 4}]
harness::raises "stepping that never recovers raises" {spicepipe::check op [lrange $recovered 0 2]} {Dynamic gmin stepping failed}
harness::raises "a later failure still raises" {spicepipe::check op [concat $recovered {"Warning: source stepping failed"}]} {source stepping failed}
set ramped {"Warning: Dynamic gmin stepping failed" "Warning: source stepping failed" "Note: Transient op started" "Note: Transient op finished successfully"}
harness::check "a finished transient operating point is accepted" [expr {[llength [spicepipe::check op $ramped]] == 4}]
harness::raises "an unfinished transient operating point raises" {spicepipe::check op [lrange $ramped 0 2]} {source stepping failed}
harness::raises "an error after recovery raises" {spicepipe::check op [concat $recovered {"Error: no convergence"}]} {no convergence}

# refuse a missing or broken deck
harness::raises "missing deck raises" {spicepipe::start [file join $cases no_such_deck.cir]} {missing}
set broken [file join [pwd] spicepipe_broken.cir]
set handle [open $broken w]
puts $handle "* broken\nX1 a b no_such_cell\n.end"
close $handle
harness::raises "deck with an unknown cell raises" {spicepipe::start $broken} {does not load}
file delete $broken

harness::finish
