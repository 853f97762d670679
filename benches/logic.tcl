# Calibration logic bench and reset test

source [file join [file dirname [info script]] lib bench.tcl]

namespace eval logicbench {}
set bench::name logic

# run a tool into a log, relaying its progress lines and keeping its figures
# A figure line is held back and printed once at the end, so that each figure appears only once.
proc logicbench::run {label log command} {
    bench::say "$label: [file tail [lindex $command 0]]"
    if {[catch {open |[concat $command [list 2>@1]] r} pipe]} {
        bench::fail "$label: $pipe"
    }
    set handle [open $log w]
    set figures [dict create]
    while {[gets $pipe line] >= 0} {
        puts $handle $line
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        } elseif {[string match {logic: *} $line] || [string match {reset: *} $line]} {
            puts [string map {= :} $line]
            flush stdout
        }
    }
    close $handle
    if {[catch {close $pipe} message]} {
        bench::fail "$label failed, see $log: [lindex [split [string trim $message] \n] end]"
    }
    return $figures
}

# whole-number figure that a run must print
proc logicbench::count {figures key log} {
    if {![dict exists $figures $key]} {
        bench::fail "no '$key' line in $log"
    }
    set value [dict get $figures $key]
    if {![string is integer -strict $value] || $value < 0} {
        bench::fail "'$key = $value' in $log is not a count"
    }
    return $value
}

if {[catch {bench::setting dir} dir]} {
    bench::fail $dir
}
if {![file isdirectory $dir]} {
    bench::fail "the run folder $dir is missing"
}
set root $bench::root
set design [file join $root rtl sense_cal.sv]
set model [file join $root model medlar_sense.sv]
set model_tb [file join $root tests logic sense_cal_model_tb.sv]
set reset_tb [file join $root tests logic sense_cal_reset_tb.sv]
foreach source [list $design $model $model_tb $reset_tb] {
    if {![file readable $source]} {
        bench::fail "$source is missing"
    }
}
set started [clock milliseconds]

# build the model testbench with Verilator
# Lint warnings stay in the build log instead of stopping the build, so a style warning in the model
# does not void the run.
set objects [file join $dir logic_obj]
file delete -force $objects
logicbench::run "Verilator build" [file join $dir logic_build.log] [list verilator --binary --timing \
    --timescale 1ns/1ps -Wno-fatal -j 2 --Mdir $objects --top-module sense_cal_model_tb -o logic_tb \
    $design $model $model_tb]
set binary [file join $objects logic_tb]
if {![file executable $binary]} {
    bench::fail "Verilator wrote no testbench binary, see [file join $dir logic_build.log]"
}
bench::say "built in [expr {([clock milliseconds] - $started) / 1000}] s"

# run the model testbench
set log [file join $dir logic_bench.log]
set failures [logicbench::count [logicbench::run "model testbench" $log [list $binary]] failures $log]

# build and run the reset test with Icarus
set image [file join $dir sense_cal_reset.vvp]
logicbench::run "Icarus build" [file join $dir reset_build.log] [list iverilog -g2012 -Wall -Wno-timescale \
    -o $image $design $reset_tb]
set log [file join $dir reset_test.log]
set unknown [logicbench::count [logicbench::run "reset test" $log [list vvp -n $image]] unknown_outputs $log]

bench::say "finished in [expr {([clock milliseconds] - $started) / 1000}] s"
bench::figure failures $failures %d
bench::figure unknown_outputs $unknown %d
