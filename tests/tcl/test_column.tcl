# Column bench option tests

source [file join [file dirname [info script]] harness.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] column_test_[pid]]
file mkdir $scratch
foreach name {header netlist} {
    set handle [open [file join $scratch $name.spice] w]
    puts $handle "* placeholder"
    close $handle
}
foreach {key value} [list CORNER tt PROCESS tt VDD 1.8 TEMP 25 SEED {} DIR $scratch \
        HEADER [file join $scratch header.spice] NETLIST [file join $scratch netlist.spice]] {
    set env(SIGNOFF_$key) $value
}
set script [file join $harness::root benches column.tcl]

# the bench must stop on a bad option before it simulates anything
proc refuses {name arguments pattern} {
    global script
    set status [catch {exec tclsh $script {*}$arguments 2>@1} output]
    harness::check $name [expr {$status != 0 && [regexp -- $pattern $output]}] "(status $status: $output)"
}
puts "column: options"
refuses "too few rows" {--rows 3} {--rows must be a whole number}
refuses "rows not whole" {--rows 7.5} {--rows must be a whole number}
refuses "max step too long" {--max_step_ns 50} {--max_step_ns must lie between}
refuses "unknown breakdown" {--breakdown some} {--breakdown takes all, tt or none}
refuses "unknown option" {--bogus 1} {unknown option '--bogus'}

file delete -force $scratch
harness::finish
