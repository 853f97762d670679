# Netlist spelling tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root benches lib bench.tcl]

# nets of each subcircuit spelled in more than one case
# ngspice folds names to lower case, so SEL0 and sel0 are one net.
proc case_clashes {text} {
    set clashes {}
    dict for {key cell} [bench::subcircuits $text] {
        set spellings [dict create]
        set nets [dict get $cell ports]
        foreach words [dict get $cell lines] {
            set element [string tolower [string index [lindex $words 0] 0]]
            switch $element {
                x { lappend nets {*}[lindex [bench::instance_parts $words] 0] }
                m - e - g { lappend nets {*}[lrange $words 1 4] }
                default { lappend nets {*}[lrange $words 1 2] }
            }
        }
        foreach net $nets {
            if {[string match *=* $net] || [string match *(* $net]} {
                continue
            }
            dict lappend spellings [string tolower $net] $net
        }
        dict for {net names} $spellings {
            set names [lsort -unique $names]
            if {[llength $names] > 1} {
                lappend clashes "[dict get $cell name]: [join $names { }]"
            }
        }
    }
    return $clashes
}

puts "netlists: the check itself"
set clashing {
.subckt top SEL0 SEL1 VDD VSS
xd0 SEL0 sel0 VDD VSS buffer
xd1 SEL1 mux_sel1 VDD VSS buffer
.ends top
.subckt buffer IN OUT VDD VSS
M1 out IN VSS VSS nfet
.ends buffer
}
set found [case_clashes $clashing]
harness::check "finds a port tied to its own inner net" [expr {"top: SEL0 sel0" in $found}] "($found)"
harness::check "finds a net spelled two ways inside a cell" [expr {"buffer: OUT out" in $found}] "($found)"
harness::check "passes a net that differs by more than case" [expr {[llength $found] == 2}] "($found)"
harness::raises "refuses a cell without .ends" {case_clashes ".subckt top A B\nR1 A B 1k\n"} {has no .ends}

puts "netlists: circuits"
foreach file [lsort [glob -directory [file join $harness::root circuits] *.spice]] {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set found [case_clashes $text]
    harness::check "[file tail $file] spells each net one way" [expr {![llength $found]}] "([join $found {; }])"
}

# the committed top level is its writer's output
puts "netlists: read_path.spice against circuits/read_path.tcl"
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] netlists_test_[pid]]
file mkdir $scratch
set here [pwd]
cd $scratch
set status [catch {exec tclsh [file join $harness::root circuits read_path.tcl] 2>@1} output]
set written {}
if {!$status} {
    set handle [open read_path.spice]
    set written [read $handle]
    close $handle
}
cd $here
harness::check "the writer runs" [expr {!$status}] "($output)"
set handle [open [file join $harness::root circuits read_path.spice]]
set committed [read $handle]
close $handle
harness::check "read_path.spice matches its writer" [expr {$written eq $committed}]
file delete -force $scratch

harness::finish
