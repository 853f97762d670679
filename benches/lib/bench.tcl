# Bench harness

source [file join [file dirname [info script]] spicepipe.tcl]
source [file join [file dirname [info script]] search.tcl]

namespace eval bench {
    variable corners {tt ss_cold ff_hot sf_cold fs_hot}
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable name bench
}

# report progress, never in the figure format
proc bench::say {text} {
    variable name
    puts "$name: [string map {= :} $text]"
    flush stdout
}

proc bench::fail {text} {
    variable name
    puts stderr "$name: error: $text"
    exit 1
}

# read the run's setting from the sign-off environment
proc bench::setting {key} {
    set variable SIGNOFF_[string toupper $key]
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        error "$variable is not set"
    }
    return $::env($variable)
}

# check the corner, supply, temperature and files of this run
proc bench::context {bench_name} {
    variable corners
    variable name
    set name $bench_name
    foreach key {corner vdd temp dir header netlist} {
        if {[catch {bench::setting $key} value]} {
            bench::fail $value
        }
        dict set context $key $value
    }
    set corner [dict get $context corner]
    regsub {_sample_\d+$} $corner {} base
    if {$base ni $corners} {
        bench::fail "unknown corner '$corner' (known: $corners)"
    }
    dict set context base $base
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $context $key]]} {
            bench::fail "SIGNOFF_[string toupper $key] '[dict get $context $key]' is not a number"
        }
    }
    foreach key {header netlist} {
        if {![file readable [dict get $context $key]]} {
            bench::fail "the $key [dict get $context $key] is missing"
        }
    }
    if {![file isdirectory [dict get $context dir]]} {
        bench::fail "the run folder [dict get $context dir] is missing"
    }
    set seed 0
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }
    dict set context seed $seed
    return $context
}

# parse --key value options against their defaults
proc bench::options {arguments defaults} {
    set options $defaults
    if {[llength $arguments] % 2} {
        bench::fail "malformed options '$arguments' (expected --name value pairs)"
    }
    foreach {key value} $arguments {
        if {![regexp {^--([a-z_]+)$} $key -> option] || ![dict exists $defaults $option]} {
            bench::fail "unknown option '$key' (known: [join [lmap k [dict keys $defaults] {string cat -- -- $k}] {, }])"
        }
        set default [dict get $defaults $option]
        if {[string is double -strict $default] && ![string is double -strict $value]} {
            bench::fail "option --$option takes a number, not '$value'"
        }
        dict set options $option $value
    }
    return $options
}

# print one figure for the sign-off
proc bench::figure {key value {format %.4g}} {
    if {![string is double -strict $value]} {
        bench::fail "figure $key has no numeric value ('$value')"
    }
    puts "$key = [format $format $value]"
    flush stdout
}

# the calibration logic built for d_cosim
proc bench::cosim_library {} {
    variable root
    set library [file join $root build logic sense_cal_cosim.so]
    if {![file readable $library]} {
        bench::fail "the logic library $library is missing (run make logic)"
    }
    return $library
}

# write a deck into the run folder, with the run's header and cells
proc bench::deck {context file title body} {
    set path [file join [dict get $context dir] $file]
    set handle [open $path w]
    puts $handle $title
    puts $handle ".include [dict get $context header]"
    puts $handle ".include [dict get $context netlist]"
    puts $handle $body
    puts $handle ".end"
    close $handle
    return $path
}

# the ngspice start-up file of a run folder
proc bench::spiceinit {context} {
    set handle [open [file join [dict get $context dir] .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle
}
