# Bench refusal tests

source [file join [file dirname [info script]] harness.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench_test_[pid]]
file mkdir $scratch
set header [file join $scratch header.spice]
set netlist [file join $scratch netlist.spice]
foreach file [list $header $netlist] {
    set handle [open $file w]
    puts $handle "* placeholder"
    close $handle
}

# run a bench script with a sign-off environment, returning status and output
proc run_bench {script corner arguments {netlist_file {}}} {
    global env header netlist scratch
    if {$netlist_file eq {}} {
        set netlist_file $netlist
    }
    foreach {key value} [list CORNER $corner PROCESS tt VDD 1.8 TEMP 25 SEED {} DIR $scratch \
            HEADER $header NETLIST $netlist_file] {
        set env(SIGNOFF_$key) $value
    }
    set status [catch {exec tclsh $script {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc refuses {name script corner arguments pattern {netlist_file {}}} {
    lassign [run_bench $script $corner $arguments $netlist_file] status output
    harness::check $name [expr {$status != 0 && [regexp -- $pattern $output]}] "(status $status: $output)"
}

foreach bench {dac core_cal core_psr} {
    set script [file join $harness::root benches $bench.tcl]
    puts "bench: $bench"

    refuses "$bench refuses an unknown corner" $script nokit_cold {} {unknown corner 'nokit_cold'}
    refuses "$bench refuses a missing netlist" $script tt {} {netlist .* is missing} [file join $scratch no_netlist.spice]
    refuses "$bench refuses an unknown option" $script tt {--bogus 1} {unknown option '--bogus'}
    refuses "$bench refuses a malformed number" $script tt {--resolution_mv fine} {takes a number}
    refuses "$bench refuses an odd option list" $script tt {--resolution_mv} {malformed options}
}

# hide the logic library by running a copy of the benches and circuits outside the project
set copy [file join $scratch project]
file mkdir $copy
file copy [file join $harness::root benches] [file join $copy benches]
file copy [file join $harness::root circuits] [file join $copy circuits]
foreach bench {dac core_cal core_psr} {
    refuses "$bench refuses a missing logic library" [file join $copy benches $bench.tcl] tt {} {logic library .* is missing}
}

file delete -force $scratch
harness::finish
