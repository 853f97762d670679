# Model bench tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root benches model.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $scratch

# trip points of a straight transfer, in mV
proc straight {offset step} {
    lmap code [lsearch -all [lrepeat 32 x] x] {expr {$offset - ($code - 15.5) * $step}}
}

# the same with a code-dependent MSB weight, as with 20 units in place of 16
proc heavy_msb {offset step units} {
    lmap code [lsearch -all [lrepeat 32 x] x] {
        set weight [expr {($code & 15) + ($code >> 4) * $units}]
        expr {$offset - ($weight - (15 + $units) / 2.0) * $step}
    }
}

# fit a straight transfer
set fit [modelbench::parameters [straight -0.4 1.9]]
harness::near "step from the end codes" [dict get $fit step_mv] 1.9 1e-9
harness::near "offset from the middle codes" [dict get $fit offset_mv] -0.4 1e-9
harness::raises "fit refuses 31 trips" {modelbench::parameters [lrange [straight 0 1.9] 0 30]} {31 trip points}
harness::raises "fit refuses a garbled trip" {modelbench::parameters [lreplace [straight 0 1.9] 5 5 nan]} {not a number}
harness::raises "fit refuses a rising transfer" {modelbench::parameters [straight 0 -1.9]} {do not fall}

# compare trip lists
harness::near "largest difference by magnitude" [modelbench::largest_difference {1.0 -2.0 3.0} {1.5 -3.0 3.0}] 1.0 1e-12
harness::raises "difference refuses unequal lists" {modelbench::largest_difference {1 2} {1}} {against}

# parse the testbench output
set good "read errors 0\nread delay 2.2700\n"
foreach trip [straight 0.2 1.8] code [lsearch -all [lrepeat 32 x] x] {
    append good "trip $code [format %.5f $trip]\n"
}
append good "done\n"
set parsed [modelbench::parse $good]
harness::check "parse takes 32 trips" [expr {[llength [dict get $parsed trips]] == 32}]
harness::near "parse keeps code order" [lindex [dict get $parsed trips] 31] [lindex [straight 0.2 1.8] 31] 1e-5
harness::raises "parse refuses a warning line" {modelbench::parse "warning: something\n$good"} {unexpected}
harness::raises "parse refuses a repeated code" {modelbench::parse "trip 3 1.0\n$good"} {garbled}
harness::raises "parse refuses a garbled trip" {modelbench::parse [string map {"trip 7 " "trip 7 x"} $good]} {garbled}
harness::raises "parse refuses a missing trip" {modelbench::parse [regsub -line {^trip 9 .*$} $good {}]} {31 trip points}
harness::raises "parse refuses a missing end" {modelbench::parse [string map {done {}} $good]} {printed no done}

# probe the latch in the hierarchy or in a flat extraction
set hierarchical ".subckt sense_core INP INN Q QB VDD VSS\nXLAT OUTP OUTN LCLK Q QB VDD VSS latch\n.ends sense_core\n"
set extracted ".subckt sense_core INP INN Q QB VDD VSS\nX1 xlat_sa xlat_sb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX2 xlat_sb xlat_sa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends sense_core\n"
set flat ".subckt sense_core INP INN Q QB VDD VSS\nXM1 Q INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends sense_core\n"
harness::check "latch outputs saved" [expr {[modelbench::saves $hierarchical] eq {v(xcore.xlat.sa) v(xcore.xlat.sb)}}]
harness::check "extracted latch outputs saved" [expr {[modelbench::saves $extracted] eq {v(xcore.xlat_sa) v(xcore.xlat_sb)}}]
harness::raises "flat sense core without the latch nets refused" {modelbench::saves $flat} {no latch nets}

# run the model on a fitted straight transfer
set trips [straight -0.4 1.9]
set fit [modelbench::parameters $trips]
if {[catch {
    set output [modelbench::simulate $scratch [list STEP_MV [dict get $fit step_mv] OFFSET_MV [dict get $fit offset_mv]]]
    set model [modelbench::parse $output]
} message]} {
    harness::check "model runs" 0 "($message)"
} else {
    harness::check "model reads the checkerboard" [expr {[dict get $model read_errors] == 0}]
    harness::near "model follows a straight transfer" [modelbench::largest_difference [dict get $model trips] $trips] 0.0 1e-3
}

# a 20-unit MSB must show against the straight fit
set trips [heavy_msb 0.0 1.9 20]
set fit [modelbench::parameters $trips]
if {[catch {
    set output [modelbench::simulate $scratch [list STEP_MV [dict get $fit step_mv] OFFSET_MV [dict get $fit offset_mv]]]
    set model [modelbench::parse $output]
} message]} {
    harness::check "model runs on a heavy MSB" 0 "($message)"
} else {
    set difference [modelbench::largest_difference [dict get $model trips] $trips]
    harness::check "heavy MSB exceeds 1.5 mV" [expr {$difference > 1.5}] "($difference mV)"
}

file delete -force $scratch
harness::finish
