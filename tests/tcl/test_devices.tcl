# Device lookup tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root benches lib bench.tcl]

set schematic {
.subckt core INP INN OUT VDD VSS
XA INP INN OUT VDD VSS amp
.ends core
.subckt amp IN1 IN2 Y VDD VSS
XM1 Y IN1 S VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1
XM2 Y IN1 S VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1
XL1 Y Y VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 nf=2 l=0.35
XT S IN2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
.ends amp
}

# fingers of both segments, one with drain and source swapped, and a decoy on another gate
set extracted {
.subckt core INP INN OUT VDD VSS
X0 OUT INP xa_s VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X1 xa_s INP OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X2 OUT INP xa_s VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X3 OUT INP xa_s VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X4 OUT INN xa_s VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X5 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.35
X6 VDD OUT OUT VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.35
.ends core
}

# map a schematic path to flat node names
set device [bench::flat_device $schematic core xa.xm1]
harness::check "flat nodes of a pair device" [expr {[dict get $device nodes] eq {OUT INP xa_s VSS}}] "([dict get $device nodes])"
harness::near "schematic width" [dict get $device w] 2.0 1e-12
harness::raises "refuse a missing element" {bench::flat_device $schematic core xa.xm9} {no element xm9}

# schematic netlist keeps the hierarchical name
set found [bench::device_vectors $schematic $schematic core xdut xa.xl1 id]
harness::check "schematic vector" [expr {[lindex [dict get $found vectors] 0 0] eq {@m.xdut.xa.xl1.msky130_fd_pr__pfet_01v8[id]}}] "([dict get $found vectors])"

# extracted netlist: fingers by gate and channel, signs and scale
set found [bench::device_vectors $extracted $schematic core xdut xa.xm1 id]
set names [lmap pair [dict get $found vectors] {lindex $pair 0}]
set signs [lmap pair [dict get $found vectors] {lindex $pair 1}]
harness::check "four pair fingers, decoy left out" [expr {[llength $names] == 4 && [lsearch $names *x4.*] < 0}] "($names)"
harness::check "swapped finger has sign -1" [expr {$signs eq {1 -1 1 1}}] "($signs)"
harness::near "scale to one segment" [dict get $found scale] 0.5 1e-12
set found [bench::device_vectors $extracted $schematic core xdut xa.xl1 id]
harness::near "load fingers sum to one device" [dict get $found scale] 1.0 1e-12
harness::raises "refuse a device the extraction lacks" {bench::device_vectors $extracted $schematic core xdut xa.xt id} {no extracted device}

# join finger values: currents sum and scale, vds takes the first finger's sign
set found [bench::device_vectors $extracted $schematic core xdut xa.xm1 id]
harness::near "fingers sum to one segment" [bench::combine $found {1e-6 2e-6 3e-6 4e-6}] 5e-6 1e-18
set found [bench::device_vectors $extracted $schematic core xdut xa.xm1 vds]
harness::near "vds of a straight first finger" [bench::combine $found {0.4 -0.4 0.4 0.4}] 0.4 1e-12
set found [bench::device_vectors $extracted $schematic core xdut xa.xm1 vdsat]
harness::near "vdsat as given" [bench::combine $found {0.2 0.2 0.2 0.2}] 0.2 1e-12

# inner nets by hierarchy in the schematic and by flat name in an extraction
harness::check "inner net of a schematic" [expr {[bench::inner_node $schematic core xdut xa.s] eq {xdut.xa.s}}]
harness::check "inner net of an extraction" [expr {[bench::inner_node $extracted core xdut xa.s] eq {xdut.xa_s}}]
harness::raises "refuse a cell the netlist lacks" {bench::inner_node $extracted amp xdut xa.s} {no subcircuit amp}

# parameters with suffixes, and garbled ones
harness::near "width in micrometres" [bench::parameter {X0 a b c d m w=1.5 l=2} w] 1.5 1e-12
harness::near "suffix u" [bench::parameter {X0 a b c d m w=2u} w] 2e-6 1e-18
harness::raises "refuse a garbled width" {bench::parameter {X0 a b c d m w=wide} w} {not a number}
harness::raises "refuse a missing width" {bench::parameter {X0 a b c d m l=1} w} {has no w}

# wiring of one net, summed over its capacitors
set wired {
.subckt core INP INN OUT VDD VSS
X0 OUT INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 OUT VSS 2.5e-15
Cw1 INP out 1.5e-15
Cw2 INP INN 4e-15
.ends core
}
harness::near "wiring of an output" [bench::wiring $wired core out] 4e-15 1e-20
harness::raises "refuse a net without capacitors" {bench::wiring $wired core vdd} {no capacitor on vdd}
harness::raises "refuse a garbled capacitor" {bench::wiring [string map {2.5e-15 2.5q} $wired] core out} {has the value}

# nets on an instance's nodes, a port's outer net in any case or an inner net
set top {
.subckt top IN0 IN1 VDD VSS
xd0 IN0 in0 in_b0 VDD VSS buffer
xd1 IN1 gate1 gate_b1 VDD VSS buffer
.ends top
}
set outer {a0 a1 vdd 0}
harness::check "a port spelled in lower case is the outer net" \
    [expr {[bench::instance_net $top top xd0 1 xdut $outer] eq {a0}}]
harness::check "an inner net gets the prefix" \
    [expr {[bench::instance_net $top top xd1 1 xdut $outer] eq {xdut.gate1}}]
harness::check "the complement of the other instance" \
    [expr {[bench::instance_net $top top xd0 2 xdut $outer] eq {xdut.in_b0}}]
harness::check "the port of the other instance" \
    [expr {[bench::instance_net $top top xd1 0 xdut $outer] eq {a1}}]
harness::raises "refuse a missing instance" {bench::instance_net $top top xd2 1 xdut $outer} {no instance xd2}
harness::raises "refuse a node past the last" {bench::instance_net $top top xd0 5 xdut $outer} {has no node 6}
harness::raises "refuse too few outer nets" {bench::instance_net $top top xd0 1 xdut {a0 a1}} {4 ports, but 2}

# drive of a select pair, the weaker gate
harness::near "a full select" [bench::gate_drive 1.8 0.0 1.8] 100.0 1e-9
harness::near "a true gate held low" [bench::gate_drive 0.25 0.0 1.8] 13.889 1e-3
harness::near "a complement gate held high" [bench::gate_drive 1.8 1.35 1.8] 25.0 1e-9
harness::near "the weaker of two, true gate first" [bench::gate_drive 0.9 0.36 1.8] 50.0 1e-9
harness::near "the weaker of two, complement first" [bench::gate_drive 1.44 0.9 1.8] 50.0 1e-9
harness::raises "refuse a garbled level" {bench::gate_drive 1.8 low 1.8} {not a number}
harness::raises "refuse a zero supply" {bench::gate_drive 1.8 0 0} {not positive}

# one subcircuit of a cell library
set library {
* library
.subckt cell_a A Y
M0 Y A 0 0 n
.ends
.subckt cell_ab A B Y
M0 Y A 0 0 n
M1 Y B 0 0 n
.ends
}
set found [bench::library_cell $library cell_ab]
harness::check "the named cell, not one whose name it begins" \
    [expr {[string match ".subckt cell_ab A B Y*" $found] && [regexp -all -line {^M} $found] == 2}] "($found)"
harness::check "the cell ends at its own .ends" [expr {[regexp -all -line {^\.ends} [bench::library_cell $library cell_a]] == 1}]
harness::raises "refuse a missing cell" {bench::library_cell $library cell_c} {no subcircuit cell_c}
harness::raises "refuse a cell without .ends" {bench::library_cell ".subckt cell_a A Y\nM0 Y A 0 0 n\n" cell_a} {has no .ends}
set env(PDK_ROOT) [file join /tmp nokit_[pid]]
harness::raises "refuse a kit that is not there" {bench::kit_cell sky130_fd_sc_hd__buf_2} {cell library .* is missing}
unset env(PDK_ROOT)
harness::raises "refuse an unset kit root" {bench::kit_cell sky130_fd_sc_hd__buf_2} {PDK_ROOT is not set}

harness::finish
