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

harness::finish
