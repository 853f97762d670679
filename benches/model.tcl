# Model against the schematic

source [file join [file dirname [info script]] lib corebench.tcl]

namespace eval modelbench {}

# a finite number, which string is double alone does not check
proc modelbench::number {text} {
    if {![string is double -strict $text] || [catch {expr {abs($text) < 1e300}} finite]} {
        return 0
    }
    return $finite
}

# model parameters from the schematic trip points, in mV
proc modelbench::parameters {trips} {
    if {[llength $trips] != 32} {
        error "model: [llength $trips] trip points, 32 expected"
    }
    foreach trip $trips {
        if {![modelbench::number $trip]} {
            error "model: trip point '$trip' is not a number"
        }
    }
    set step [expr {([lindex $trips 0] - [lindex $trips 31]) / 31.0}]
    if {!($step > 0)} {
        error "model: trip points do not fall with the code (step $step mV)"
    }
    set offset [expr {([lindex $trips 15] + [lindex $trips 16]) / 2.0}]
    return [dict create step_mv $step offset_mv $offset]
}

# trip points and read results from the model testbench output
# Every line must be one the testbench prints, so that a warning or a garbled
# number stops the bench instead of being skipped.
proc modelbench::parse {text} {
    set trips [dict create]
    set result [dict create]
    foreach line [split [string trim $text] \n] {
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {[regexp {^trip (\d+) (\S+)$} $line -> code value]} {
            if {$code > 31 || [dict exists $trips $code] || ![modelbench::number $value]} {
                error "model: garbled trip line '$line'"
            }
            dict set trips $code $value
        } elseif {[regexp {^read errors (\d+)$} $line -> count]} {
            dict set result read_errors $count
        } elseif {[regexp {^read delay (\S+)$} $line -> value] && [modelbench::number $value]} {
            dict set result read_delay_ns $value
        } elseif {$line eq "done"} {
            dict set result done 1
        } else {
            error "model: unexpected testbench line '$line'"
        }
    }
    foreach key {read_errors read_delay_ns done} {
        if {![dict exists $result $key]} {
            error "model: the testbench printed no [string map {_ { }} $key]"
        }
    }
    if {[dict size $trips] != 32} {
        error "model: [dict size $trips] trip points from the testbench, 32 expected"
    }
    dict set result trips [lmap code [lsort -integer [dict keys $trips]] {dict get $trips $code}]
    return $result
}

# largest difference between two trip lists, in mV
proc modelbench::largest_difference {model schematic} {
    if {[llength $model] != [llength $schematic] || [llength $model] == 0} {
        error "model: [llength $model] model trips against [llength $schematic] schematic trips"
    }
    set largest 0.0
    foreach a $model b $schematic {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

# latch outputs that set and reset Q, in the schematic's hierarchy or in a flat extraction
# An extraction names the latch's internal net SA as xlat_sa inside the sense core.
proc modelbench::saves {netlist} {
    set cells [bench::subcircuits $netlist]
    if {[dict exists $cells sense_core]} {
        foreach words [dict get $cells sense_core lines] {
            if {[string tolower [lindex $words 0]] eq "xlat"
                    && [string tolower [lindex [bench::instance_parts $words] 1]] eq "latch"} {
                return {v(xcore.xlat.sa) v(xcore.xlat.sb)}
            }
        }
        set nodes {}
        foreach words [dict get $cells sense_core lines] {
            lappend nodes {*}[string tolower [lindex [bench::instance_parts $words] 0]]
        }
        if {"xlat_sa" in $nodes && "xlat_sb" in $nodes} {
            return {v(xcore.xlat_sa) v(xcore.xlat_sb)}
        }
    }
    error "model: the netlist has no latch nets SA and SB in sense_core to time the decision at"
}

# SAE to the latch decision, SAE to LCLK and EN to the decision, slower of a read's split either way
# The decision is taken where SA or SB rises through VDD/2. Q itself shows no edge when the
# transient starts from an operating point that has already resolved it to the same state.
proc modelbench::delays {split gain} {
    set half [expr {[dict get $corebench::context vdd] / 2.0}]
    set slowest {}
    foreach sign {1 -1} {
        set result [corebench::trial [expr {$sign * $split / $gain}] 1]
        set sae [spicepipe::measure $corebench::chan sae_rise "WHEN v(sae)=$half RISE=1"]
        set node [lindex $modelbench::latch_nodes [expr {[dict get $result decision] ? 0 : 1}]]
        set decided [spicepipe::measure $corebench::chan decided "WHEN $node=$half RISE=1 FROM=$sae"]
        set timing [dict create strobe_ns [expr {($decided - $sae) * 1e9}] \
            lclk_ns [expr {([dict get $result strobe] - $sae) * 1e9}] \
            read_ns [expr {($decided - [dict get $result open]) * 1e9}] q_ns {}]
        if {![catch {spicepipe::measure $corebench::chan q_cross "WHEN v(q)=$half CROSS=1 FROM=$sae"} q]} {
            dict set timing q_ns [expr {($q - $sae) * 1e9}]
        }
        if {$slowest eq {} || [dict get $timing strobe_ns] > [dict get $slowest strobe_ns]} {
            set slowest $timing
        }
    }
    return $slowest
}

# build and run the model testbench in the run folder
proc modelbench::simulate {folder parameters} {
    set sources [lmap file {medlar_sense.sv model_tb.sv} {file join $bench::root model $file}]
    set overrides [lmap {name value} $parameters {string cat -Pmodel_tb. $name = $value}]
    set image [file join $folder model_tb.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$overrides {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    foreach line [split $message \n] {
        if {[string trim $line] ne {}} {
            bench::say "iverilog: $line"
        }
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "model: vvp failed: $output"
    }
    set handle [open [file join $folder model_tb.log] w]
    puts $handle $output
    close $handle
    return $output
}

if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}

set context [bench::context model]
set options [bench::options $argv {release_ns 0.2 resolution_mv 0.05 split_mv 60}]
set started [clock milliseconds]

# start the sense core with its logic
set handle [open [dict get $context netlist]]
if {[catch {modelbench::saves [read $handle]} saves]} {
    bench::fail $saves
}
set modelbench::latch_nodes $saves
close $handle
corebench::start $context model.cir "* Model against the schematic" $saves
corebench::set_condition [expr {[dict get $options release_ns] * 1e-9}]

if {[catch {
    # search every code
    set found [corebench::code_trips [dict get $options resolution_mv]]
    set trips [dict get $found trips]
    set gain [dict get $found gain]

    # time a read's split at code 16
    corebench::force_code 16
    set timing [modelbench::delays [expr {[dict get $options split_mv] * 1e-3}] $gain]
} message]} {
    corebench::stop
    bench::fail $message
}
corebench::stop
bench::say "schematic trips (mV, code 0 to 31): [lmap trip $trips {format %.3f $trip}]"
bench::say "SAE to LCLK [format %.3f [dict get $timing lclk_ns]] ns, SAE to decision [format %.3f [dict get $timing strobe_ns]] ns, EN to decision [format %.3f [dict get $timing read_ns]] ns"
if {[dict get $timing q_ns] ne {}} {
    bench::say "SAE to Q [format %.3f [dict get $timing q_ns]] ns in the trial that turned Q over"
} else {
    bench::say "Q held its state from the operating point in the slower trial"
}

# fit and run the model
if {[catch {
    set fit [modelbench::parameters $trips]
    set parameters [list STEP_MV [dict get $fit step_mv] OFFSET_MV [dict get $fit offset_mv] \
        STROBE_NS [dict get $timing strobe_ns] READ_NS [dict get $timing read_ns]]
    bench::say "model parameters: $parameters"
    set model [modelbench::parse [modelbench::simulate [dict get $context dir] $parameters]]
    if {[dict get $model read_errors] != 0} {
        error "model: [dict get $model read_errors] errors on the checkerboard"
    }
    set error_mv [modelbench::largest_difference [dict get $model trips] $trips]
} message]} {
    bench::fail $message
}
bench::say "model trips (mV, code 0 to 31): [lmap trip [dict get $model trips] {format %.3f $trip}]"
bench::say "model read delay from SAE [format %.3f [dict get $model read_delay_ns]] ns, [expr {([clock milliseconds] - $started) / 1000}] s"

bench::figure offset_error_mv $error_mv
bench::figure step_mv [dict get $fit step_mv]
bench::figure offset_mv [dict get $fit offset_mv]
bench::figure strobe_ns [dict get $timing strobe_ns]
bench::figure read_ns [dict get $timing read_ns]
