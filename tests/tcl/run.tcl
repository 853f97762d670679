# Test runner

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach test [lsort [glob -directory $folder test_*.tcl]] {
    puts "run.tcl: [file tail $test]"
    flush stdout
    set status [catch {exec tclsh $test 2>@1} output options]
    puts $output

    # count a crashed file, or one without counts, as a failure
    if {[regexp -line {^counts: (\d+) (\d+)$} $output -> file_passed file_failed]} {
        incr passed $file_passed
        incr failed $file_failed
        if {$status && $file_failed == 0} {
            puts "FAIL: [file tail $test] exited with an error"
            incr failed
        }
    } else {
        puts "FAIL: [file tail $test] ended without its counts"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
