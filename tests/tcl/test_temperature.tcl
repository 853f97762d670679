# Temperature change tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root benches lib spicepipe.tcl]

set deck [file join $harness::root tests cases temperature.cir]

# read the resistor and drain currents at the end of a run
proc currents {chan} {
    spicepipe::run $chan "tran 1n 10n"
    list [spicepipe::value $chan "i(vr)\[length(time)-1\]"] [spicepipe::value $chan "i(vd)\[length(time)-1\]"]
}

# change the temperature inside one process, as the benches do
set chan [spicepipe::start $deck]
lassign [currents $chan] resistor_25 drain_25
spicepipe::run $chan "option temp=125"
set out [spicepipe::run $chan "tran 1n 10n"]
lassign [currents $chan] resistor_125 drain_125
spicepipe::stop $chan
puts "temperature: 25 C gives [format %.4g $resistor_25] A and [format %.4g $drain_25] A, 125 C gives [format %.4g $resistor_125] A and [format %.4g $drain_125] A"

# tc1 is 0.004/K from tnom 27 C
set expected [expr {(1 + 0.004 * (25 - 27)) / (1 + 0.004 * (125 - 27))}]
harness::near "resistor follows option temp" [expr {$resistor_125 / $resistor_25}] $expected 1e-4
harness::check "run reports the new temperature" [expr {[lsearch -regexp $out {TEMP = 125\.0}] >= 0}] "($out)"
harness::check "transistor current changes" [expr {abs($drain_125 / $drain_25 - 1) > 0.05}] "($drain_25 $drain_125)"

# compare with a process started at 125 C
set hot [file join [pwd] temperature_hot.cir]
set handle [open $deck r]
set text [string map {".temp 25" ".temp 125"} [read $handle]]
close $handle
set handle [open $hot w]
puts -nonewline $handle $text
close $handle
set chan [spicepipe::start $hot]
lassign [currents $chan] resistor_hot drain_hot
spicepipe::stop $chan
file delete $hot
harness::near "resistor as in a hot process" $resistor_125 $resistor_hot [expr {abs($resistor_hot) * 1e-5}]
harness::near "transistor as in a hot process" $drain_125 $drain_hot [expr {abs($drain_hot) * 1e-5}]

# show that a reset returns to the deck temperature
set chan [spicepipe::start $deck]
spicepipe::run $chan "option temp=125"
spicepipe::run $chan reset
lassign [currents $chan] resistor_reset
spicepipe::stop $chan
harness::near "reset drops option temp" $resistor_reset $resistor_25 [expr {abs($resistor_25) * 1e-5}]

harness::finish
