# Calibration logic through the stock flow

source [file join [file dirname [info script]] lib bench.tcl]

set bench::name flow
if {[catch {bench::setting dir} dir]} {
    bench::fail $dir
}
if {![file isdirectory $dir]} {
    bench::fail "the run folder $dir is missing"
}
set script [file join $bench::root flow run.sh]
set work [file join $dir flow]
set started [clock milliseconds]

# run the flow and the timing report, relaying progress
bench::say "running $script in $work"
if {[catch {open |[list bash $script $work 2>@1] r} pipe]} {
    bench::fail $pipe
}
set figures [dict create]
while {[gets $pipe line] >= 0} {
    if {[regexp {^(violations|setup_slack_ns|hold_slack_ns) = (\S+)$} $line -> key value]} {
        if {[dict exists $figures $key]} {
            bench::fail "$key printed twice"
        }
        dict set figures $key $value
    } else {
        puts [string map {= :} $line]
        flush stdout
    }
}
if {[catch {close $pipe} message]} {
    bench::fail "the flow failed: [lindex [split [string trim $message] \n] end]"
}

# check and print the figures
foreach key {violations setup_slack_ns hold_slack_ns} {
    if {![dict exists $figures $key]} {
        bench::fail "the flow printed no $key, see [file join $work report.log]"
    }
}
if {![string is integer -strict [dict get $figures violations]]} {
    bench::fail "violations '[dict get $figures violations]' is not a count"
}
bench::say "finished in [expr {([clock milliseconds] - $started) / 1000}] s"
bench::figure violations [dict get $figures violations] %d
bench::figure setup_slack_ns [dict get $figures setup_slack_ns] %.4f
bench::figure hold_slack_ns [dict get $figures hold_slack_ns] %.4f
