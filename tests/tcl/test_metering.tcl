# Supply split and width search tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root benches lib bench.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] metering_test_[pid]]
file mkdir $scratch

# Two leaves alone draw 0.9 mA each at 1.8 V. In pair, the 2 kOhm load and
# the upper resistor of xa share a node at 1.08 V and draw 1.08 mA together.
set netlist {
* three groups
.subckt leaf A VDD VSS
R1 VDD A 1k
R2 A VSS 1k
.ends leaf

.subckt pair P1 P2 VDD VSS
xa P1 VDD VSS leaf
xb P2 VDD VSS leaf
Rload VDD P1
+ 2k
.ends pair

.subckt top N1 N2 N3 VDD VSS
xone N1 VDD VSS leaf
xtwo N2 N3 VDD VSS pair
C1 N1 VSS 1p
.ends top
}
set groups {first {xone} second {xtwo.xa xtwo.rload} third {xtwo.xb}}

# split copy as text
set metered [bench::metered_netlist $netlist top VDD $groups]
harness::check "copy of top is named" [expr {[dict get $metered name] eq "top_metered"}] ([dict get $metered name])
harness::check "supply port becomes one port a group" \
    [expr {[dict get $metered ports] eq {N1 N2 N3 VDD_first VDD_second VDD_third VSS}}] ([dict get $metered ports])
harness::check "supplies listed in group order" [expr {[dict get $metered supplies] eq {VDD_first VDD_second VDD_third}}]
set text [dict get $metered text]
harness::check "pair is copied with two supplies" [regexp -line {^\.subckt pair_metered P1 P2 VDD_second VDD_third VSS$} $text] $text
harness::check "continued line is joined and moved" [regexp -line {^Rload VDD_second P1 2k$} $text] $text
harness::check "leaf is not copied" [expr {![string match *leaf_metered* $text]}]
harness::check "no line of the copy takes VDD" [expr {![regexp -line {(^|\s)VDD(\s|$)} $text]}] $text

# currents of the copy in ngspice, against the original
set deck [file join $scratch split.cir]
set handle [open $deck w]
puts $handle "* split supply\n$netlist\n$text"
puts $handle "Vdd vdd 0 1.8\nVfirst vdd vdd_first 0\nVsecond vdd vdd_second 0\nVthird vdd vdd_third 0"
puts $handle "xsplit n1 n2 n3 vdd_first vdd_second vdd_third 0 top_metered"
puts $handle "Vwhole whole 0 1.8\nxwhole m1 m2 m3 whole 0 top\n.end"
close $handle
set chan [spicepipe::start $deck]
spicepipe::run $chan op
puts "metering: operating point done"
harness::near "first group current" [spicepipe::value $chan i(vfirst)] 0.9e-3 1e-9
harness::near "second group current" [spicepipe::value $chan i(vsecond)] 1.08e-3 1e-9
harness::near "third group current" [spicepipe::value $chan i(vthird)] 0.9e-3 1e-9
harness::near "copy draws what the original draws" [expr {-[spicepipe::value $chan i(vdd)]}] [expr {-[spicepipe::value $chan i(vwhole)]}] 1e-12
spicepipe::stop $chan

# refuse an incomplete assignment or a netlist it cannot follow
proc changed {from to} {
    global netlist
    return [string map [list $from $to] $netlist]
}
harness::raises "missing instance" {bench::metered_netlist $netlist top VDD {first {xone xfour} second {xtwo.xa xtwo.rload} third {xtwo.xb}}} {no element xfour}
harness::raises "missing instance below" {bench::metered_netlist $netlist top VDD {first {xone} second {xtwo.xa xtwo.rload xtwo.xc} third {xtwo.xb}}} {no element xtwo.xc}
harness::raises "instance without a group" {bench::metered_netlist $netlist top VDD {first {xone} second {xtwo.xa} third {xtwo.xb}}} {xtwo.rload takes VDD but has no group}
harness::raises "instance in two groups" {bench::metered_netlist $netlist top VDD {first {xone xtwo.xb} second {xtwo.xa xtwo.rload} third {xtwo.xb}}} {in groups first and third}
harness::raises "instance whole and in parts" {bench::metered_netlist $netlist top VDD {first {xone xtwo} second {xtwo.xa xtwo.rload} third {xtwo.xb}}} {assigned whole and in parts}
harness::raises "group that feeds nothing" {bench::metered_netlist $netlist top VDD {first {xone} second {xtwo.xa xtwo.rload} third {xtwo.xb} fourth {}}} {fourth feeds nothing}
harness::raises "missing top" {bench::metered_netlist $netlist tops VDD $groups} {no subcircuit tops}
harness::raises "line cut short" {bench::metered_netlist [changed "xone N1 VDD VSS leaf" "xone N1 VDD"] top VDD $groups} {unknown subcircuit VDD}
harness::raises "node left out" {bench::metered_netlist [changed "xtwo N2 N3 VDD VSS pair" "xtwo N2 VDD VSS pair"] top VDD $groups} {3 nodes, but pair has 4 ports}
harness::raises "garbled line" {bench::metered_netlist [changed "C1 N1 VSS 1p" "C1 N1"] top VDD $groups} {not an element line}
harness::raises "stray card" {bench::metered_netlist [changed "C1 N1 VSS 1p" ".tran 1n 1u"] top VDD $groups} {not a card}
harness::raises "missing .ends" {bench::metered_netlist [changed ".ends pair" ""] top VDD $groups} {opens inside pair}
harness::raises "supply in an expression" {bench::metered_netlist [changed "C1 N1 VSS 1p" "B1 N1 VSS V=v(VDD)/2"] top VDD $groups} {still refers to VDD}

# width search on a line and on a split that a short pulse does not reach
proc line {x} { expr {40.0 + 1.0 * $x} }
proc knee {x} { expr {$x < 8 ? 0.1 : 26.4 + 1.7 * ($x - 8) + 0.05 * ($x - 8) ** 2} }
proc search {measure guess slope} {
    return [bench::largest_within $measure 55 $guess $slope 1 200]
}
set result [search line 15 1.0]
harness::check "exact guess ends in two trials" [expr {[dict get $result x] == 15 && [dict get $result trials] == 2}] ($result)
set result [search line 30 0.5]
harness::check "far guess with a poor slope" [expr {[dict get $result x] == 15 && [dict get $result trials] <= 4}] ($result)
foreach guess {3 15 45} {
    set result [search knee $guess 1.3]
    harness::check "knee from $guess" [expr {[dict get $result x] == 20 && [dict get $result trials] <= 6}] ($result)
}
harness::raises "target under the lowest value" {bench::largest_within line 30 15 1.0 1 200} {lowest value 1}
harness::raises "target over the highest value" {bench::largest_within line 300 15 1.0 1 200} {highest value 200}
harness::raises "trial limit" {bench::largest_within knee 55 3 1.3 1 200 2} {no result after 2 trials}
harness::raises "bad slope" {bench::largest_within line 55 15 0 1 200} {bad slope}

file delete -force $scratch
harness::finish
