# Test helpers

namespace eval harness {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable passed 0
    variable failed 0
}

# record one check and report it as it runs
proc harness::check {name condition {detail {}}} {
    if {$condition} {
        incr harness::passed
        puts "pass: $name"
    } else {
        incr harness::failed
        puts "FAIL: $name $detail"
    }
    flush stdout
}

# run a script that must raise an error whose message matches a pattern
proc harness::raises {name script pattern} {
    set code [catch {uplevel 1 $script} message]
    harness::check $name [expr {$code == 1 && [regexp -- $pattern $message]}] "(code $code: $message)"
}

proc harness::near {name value expected tolerance} {
    set ok [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
    harness::check $name $ok "(got $value, expected $expected within $tolerance)"
}

# print the counts that run.tcl collects
proc harness::finish {} {
    puts "counts: $harness::passed $harness::failed"
    exit [expr {$harness::failed > 0}]
}
