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

# subcircuits of a netlist, by lower-case name, with continuation lines joined
proc bench::subcircuits {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "netlist: continuation line '$line' has no line to continue"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    set found [dict create]
    set current {}
    foreach line $lines {
        regsub {\s+\$.*$} $line {} line
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt"} {
            if {$current ne {}} {
                error "netlist: .subckt [lindex $words 1] opens inside $current"
            }
            set current [string tolower [lindex $words 1]]
            if {$current eq {}} {
                error "netlist: .subckt without a name"
            }
            set ports [lmap word [lrange $words 2 end] {if {[string match *=* $word]} break; set word}]
            dict set found $current [dict create name [lindex $words 1] ports $ports lines {}]
        } elseif {$card eq ".ends"} {
            if {$current eq {}} {
                error "netlist: .ends without a .subckt"
            }
            if {[llength $words] > 1 && [string tolower [lindex $words 1]] ne $current} {
                error "netlist: .ends [lindex $words 1] closes $current"
            }
            set current {}
        } elseif {$current ne {}} {
            if {[string index $card 0] eq "."} {
                if {$card ni {.param .model .ic .nodeset}} {
                    error "netlist: '$line' in $current is not a card a subcircuit can hold"
                }
            } elseif {![regexp {^[a-z]\S*$} $card] || [llength $words] < 3} {
                error "netlist: '$line' in $current is not an element line"
            }
            dict set found $current lines [concat [dict get $found $current lines] [list $words]]
        }
    }
    if {$current ne {}} {
        error "netlist: .subckt $current has no .ends"
    }
    return $found
}

# nodes and subcircuit of an instance line
proc bench::instance_parts {words} {
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[string match *=* $word]} {
            break
        }
        lappend positional $word
    }
    if {[llength $positional] < 2} {
        error "netlist: '[join $words]' has no nodes"
    }
    return [list [lrange $positional 0 end-1] [lindex $positional end]]
}

# copy of one subcircuit whose supply is split into one port per group
# Assigned elements take the port of their group. An instance with assigned
# elements below it is replaced by a split copy of its own subcircuit.
proc bench::split_subcircuit {state_name key supply prefix} {
    upvar 1 $state_name state
    set cell [dict get $state cells $key]
    set supply_key [string tolower $supply]
    set used {}
    set body {}
    foreach words [dict get $cell lines] {
        set element [string tolower [lindex $words 0]]
        set path $prefix$element
        set line $words
        set group {}
        if {[dict exists $state assignment $path]} {
            set group [dict get $state assignment $path]
            dict set state uses $path 1
        }
        if {[string index $element 0] eq "x"} {
            lassign [bench::instance_parts $words] nodes child
            set child_key [string tolower $child]
            if {![dict exists $state cells $child_key]} {
                error "netlist: $path uses the unknown subcircuit $child"
            }
            set child_ports [dict get $state cells $child_key ports]
            if {[llength $child_ports] != [llength $nodes]} {
                error "netlist: $path has [llength $nodes] nodes, but $child has [llength $child_ports] ports"
            }
            set places [lsearch -all -exact [string tolower $nodes] $supply_key]
            set below [lsearch -all -glob [dict keys [dict get $state assignment]] $path.*]
            if {$group ne {} && [llength $below]} {
                error "netlist: $path is assigned whole and in parts"
            }
            if {[llength $places] && $group ne {}} {
                foreach place $places {
                    lset line [expr {$place + 1}] ${supply}_$group
                }
                lappend used $group
            } elseif {[llength $places] && [llength $below]} {
                if {[llength $places] > 1} {
                    error "netlist: $path ties $supply to more than one port of $child"
                }
                set place [lindex $places 0]
                lassign [bench::split_subcircuit state $child_key [lindex $child_ports $place] $path.] copy groups
                set replaced [lmap group $groups {string cat ${supply}_$group}]
                set line [concat [lindex $words 0] [lreplace $nodes $place $place {*}$replaced] $copy \
                    [lrange $words [expr {[llength $nodes] + 2}] end]]
                lappend used {*}$groups
            } elseif {[llength $places]} {
                error "netlist: $path takes $supply but has no group"
            } elseif {$group ne {} || [llength $below]} {
                error "netlist: $path is assigned a group but does not take $supply"
            }
        } else {
            set places [lsearch -all -exact [string tolower $words] $supply_key]
            if {[llength $places] && $group eq {}} {
                error "netlist: $path takes $supply but has no group"
            }
            foreach place $places {
                lset line $place ${supply}_$group
            }
            if {$group ne {}} {
                lappend used $group
            }
        }
        if {[regexp -nocase "(^|\[^\\w.\])[string map {. \\.} $supply](\[^\\w.\]|$)" [join [lrange $line 1 end]]]} {
            error "netlist: '[join $words]' in [dict get $cell name] still refers to $supply"
        }
        lappend body [join $line]
    }

    # ports in the order of the group list
    set groups [lmap group [dict get $state groups] {expr {$group in $used ? $group : [continue]}}]
    set ports {}
    foreach port [dict get $cell ports] {
        if {[string tolower $port] eq $supply_key} {
            lappend ports {*}[lmap group $groups {string cat ${supply}_$group}]
        } else {
            lappend ports $port
        }
    }
    foreach group $groups {
        if {[lsearch -exact [string tolower [dict get $cell ports]] [string tolower ${supply}_$group]] >= 0} {
            error "netlist: [dict get $cell name] already has a port ${supply}_$group"
        }
    }

    # one copy for every distinct split of the same subcircuit
    set text [join $body \n]
    set index 0
    while {1} {
        set copy [dict get $cell name]_metered[expr {$index ? $index : {}}]
        if {![dict exists $state copies $copy]} {
            dict set state copies $copy [dict create ports $ports text $text]
            break
        }
        if {[dict get $state copies $copy ports] eq $ports && [dict get $state copies $copy text] eq $text} {
            break
        }
        incr index
    }
    return [list $copy $groups]
}

# netlist text of a copy of top in which each group of elements has its own supply port
# groups maps each group name to the paths of its elements (xc0.xpre is xpre
# inside xc0). Every element that takes the supply must be in exactly one group.
proc bench::metered_netlist {text top supply groups} {
    set cells [bench::subcircuits $text]
    set key [string tolower $top]
    if {![dict exists $cells $key]} {
        error "netlist: no subcircuit $top"
    }
    if {[lsearch -exact [string tolower [dict get $cells $key ports]] [string tolower $supply]] < 0} {
        error "netlist: $top has no port $supply"
    }
    set assignment [dict create]
    dict for {group paths} $groups {
        if {![regexp {^[A-Za-z]\w*$} $group]} {
            error "netlist: group name '$group' is not a plain word"
        }
        foreach path $paths {
            set path [string tolower $path]
            if {[dict exists $assignment $path]} {
                error "netlist: $path is in groups [dict get $assignment $path] and $group"
            }
            dict set assignment $path $group
        }
    }
    set state [dict create cells $cells assignment $assignment groups [dict keys $groups] uses {} copies {}]
    lassign [bench::split_subcircuit state $key $supply {}] copy used

    # every listed element must exist, and every group must feed something
    foreach path [dict keys $assignment] {
        if {![dict exists $state uses $path]} {
            error "netlist: no element $path in $top"
        }
    }
    foreach group [dict keys $groups] {
        if {$group ni $used} {
            error "netlist: group $group feeds nothing"
        }
    }
    set lines {}
    dict for {name split} [dict get $state copies] {
        lappend lines ".subckt $name [join [dict get $split ports]]" [dict get $split text] ".ends $name"
    }
    return [dict create text [join $lines \n] name $copy ports [dict get $state copies $copy ports] \
        supplies [lmap group [dict keys $groups] {string cat ${supply}_$group}]]
}

# largest whole number x in low..high whose measure stays within target
# The measure must grow with x. Each trial aims at the target on a straight
# line through the two points known nearest it, or through one point with the
# given slope, and tests the neighbours of the crossing, so a good guess and
# slope end the search in two trials.
proc bench::largest_within {measure target guess slope low high {limit 12}} {
    if {!($slope > 0) || $low > $high} {
        error "search: bad slope $slope or range $low .. $high"
    }
    set known [dict create]
    set next [expr {min(max(int(round($guess)), $low), $high)}]
    while {1} {
        if {[dict size $known] >= $limit} {
            error "search: no result after $limit trials"
        }
        set value [uplevel 1 [list {*}$measure $next]]
        if {![string is double -strict $value]} {
            error "search: measure at $next gave '$value'"
        }
        dict set known $next $value

        # nearest points on each side of the target
        set below {}
        set above {}
        foreach x [lsort -integer [dict keys $known]] {
            if {[dict get $known $x] <= $target} {
                set below $x
            } elseif {$above eq {}} {
                set above $x
            }
        }
        if {$below ne {} && $above ne {}} {
            if {$above <= $below} {
                error "search: the measure falls from $above to $below"
            }
            if {$above - $below == 1} {
                return [dict create x $below value [dict get $known $below] trials [dict size $known]]
            }
        }
        if {$below eq {} && [dict exists $known $low]} {
            error "search: the measure at the lowest value $low is already [dict get $known $low], over $target"
        }
        if {$above eq {} && [dict exists $known $high]} {
            error "search: the measure at the highest value $high is only [dict get $known $high], within $target"
        }

        # crossing of a line through the two points nearest the target, or one point and the slope
        set nearest [lsort -real -index 1 [lmap x [dict keys $known] {list $x [expr {abs([dict get $known $x] - $target)}]}]]
        lassign [lsort -integer [lmap pair [lrange $nearest 0 1] {lindex $pair 0}]] x0 x1
        set rise $slope
        if {$x1 ne {} && [dict get $known $x1] > [dict get $known $x0]} {
            set rise [expr {([dict get $known $x1] - [dict get $known $x0]) / double($x1 - $x0)}]
        }
        set crossing [expr {$x0 + ($target - [dict get $known $x0]) / $rise}]
        set first [expr {int(floor($crossing))}]
        set next {}
        foreach candidate [list $first [expr {$first + 1}]] {
            set candidate [expr {min(max($candidate, $low), $high)}]
            if {$below ne {} && $candidate <= $below || $above ne {} && $candidate >= $above} {
                continue
            }
            if {![dict exists $known $candidate]} {
                set next $candidate
                break
            }
        }

        # bisect or step outwards when the line gives nothing new
        if {$next eq {}} {
            if {$below ne {} && $above ne {}} {
                set next [expr {($below + $above) / 2}]
            } elseif {$below ne {}} {
                set next [expr {min($below + 1, $high)}]
            } else {
                set next [expr {max($above - 1, $low)}]
            }
        }
    }
}

# numeric value of a name=value parameter of an element line, with SPICE suffixes
proc bench::parameter {words key} {
    foreach word $words {
        if {[regexp -nocase "^${key}=(\\S+)$" $word -> value]} {
            if {![regexp -nocase {^([-+0-9.eE]+)(u|n|p|f|m|k)?$} $value -> number suffix]
                    || ![string is double -strict $number]} {
                error "netlist: $key=$value is not a number"
            }
            set scale [dict get {{} 1 u 1e-6 n 1e-9 p 1e-12 f 1e-15 m 1e-3 k 1e3} [string tolower $suffix]]
            return [expr {$number * $scale}]
        }
    }
    error "netlist: '[join $words]' has no $key"
}

# one device of a schematic cell, with its nodes named as in a flat extraction of that cell
# The path runs through the cell's instances (xpre.xl1). Ports of the cell keep
# their names, and a net inside instance xpre becomes xpre_net.
proc bench::flat_device {schematic cell path} {
    set cells [bench::subcircuits $schematic]
    set key [string tolower $cell]
    if {![dict exists $cells $key]} {
        error "netlist: no subcircuit $cell in the schematic"
    }
    set names [dict create]
    foreach port [dict get $cells $key ports] {
        dict set names [string tolower $port] $port
    }
    set prefix {}
    set parts [split [string tolower $path] .]
    foreach part $parts {
        set found {}
        foreach words [dict get $cells $key lines] {
            if {[string tolower [lindex $words 0]] eq $part} {
                set found $words
            }
        }
        if {$found eq {}} {
            error "netlist: no element $part in $key"
        }
        lassign [bench::instance_parts $found] nodes subcircuit
        set nodes [lmap node $nodes {
            set node [string tolower $node]
            expr {[dict exists $names $node] ? [dict get $names $node] : "$prefix$node"}
        }]
        set child [string tolower $subcircuit]
        if {$part ne [lindex $parts end]} {
            if {![dict exists $cells $child]} {
                error "netlist: $part instantiates $subcircuit, which the schematic lacks"
            }
            set names [dict create]
            foreach port [dict get $cells $child ports] node $nodes {
                dict set names [string tolower $port] $node
            }
            set prefix "$prefix${part}_"
            set key $child
        } else {
            if {[llength $nodes] != 4} {
                error "netlist: $path is not a four-terminal device"
            }
            return [dict create model $subcircuit nodes $nodes w [bench::parameter $found w]]
        }
    }
}

# whether a parsed subcircuit holds only the kit's devices, as an extraction does
proc bench::is_flat {cell} {
    foreach words [dict get $cell lines] {
        if {[string match -nocase x* [lindex $words 0]]} {
            lassign [bench::instance_parts $words] nodes subcircuit
            if {![string match -nocase sky130_fd_pr__* $subcircuit]} {
                return 0
            }
        }
    }
    return 1
}

# simulator name of a net inside a cell instance, schematic or extracted
# A net n inside instance xlat of the cell is xlat.n in the schematic and
# xlat_n in a flat extraction of the cell.
proc bench::inner_node {netlist cell prefix path} {
    set cells [bench::subcircuits $netlist]
    set key [string tolower $cell]
    if {![dict exists $cells $key]} {
        error "netlist: no subcircuit $cell in the simulated netlist"
    }
    if {[bench::is_flat [dict get $cells $key]]} {
        return "$prefix.[string map {. _} [string tolower $path]]"
    }
    return "$prefix.[string tolower $path]"
}

# simulator name of the net on one node of an instance inside a cell
# ngspice folds node names to lower case, so an inner name that matches a port
# in any case is that port's outer net, and any other is prefix.name.
proc bench::instance_net {netlist cell instance position prefix outer} {
    set cells [bench::subcircuits $netlist]
    set key [string tolower $cell]
    if {![dict exists $cells $key]} {
        error "netlist: no subcircuit $cell in the simulated netlist"
    }
    set ports [string tolower [dict get $cells $key ports]]
    if {[llength $outer] != [llength $ports]} {
        error "netlist: $cell has [llength $ports] ports, but [llength $outer] outer nets were given"
    }
    foreach words [dict get $cells $key lines] {
        if {[string tolower [lindex $words 0]] ne [string tolower $instance]} {
            continue
        }
        set nodes [lindex [bench::instance_parts $words] 0]
        if {$position < 0 || $position >= [llength $nodes]} {
            error "netlist: $instance in $cell has no node [expr {$position + 1}]"
        }
        set node [string tolower [lindex $nodes $position]]
        set index [lsearch -exact $ports $node]
        if {$index >= 0} {
            return [lindex $outer $index]
        }
        return "$prefix.$node"
    }
    error "netlist: no instance $instance in $cell"
}

# drive of a transmission gate's select pair, the weaker gate as % of the supply
proc bench::gate_drive {high low supply} {
    foreach value [list $high $low $supply] {
        if {![string is double -strict $value]} {
            error "gate drive: '$value' is not a number"
        }
    }
    if {$supply <= 0} {
        error "gate drive: supply $supply is not positive"
    }
    return [expr {100.0 * min($high, $supply - $low) / $supply}]
}

# text of one subcircuit of a library file, from .subckt to .ends
proc bench::library_cell {text name} {
    set found {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {!$inside && $card eq ".subckt" && [string tolower [lindex $words 1]] eq [string tolower $name]} {
            set inside 1
        }
        if {$inside} {
            lappend found $line
            if {$card eq ".ends"} {
                return [join $found \n]
            }
        }
    }
    if {$inside} {
        error "library: subcircuit $name has no .ends"
    }
    error "library: no subcircuit $name"
}

# a standard cell of the kit, read from its SPICE library
proc bench::kit_cell {name} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set file [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $file]} {
        error "the cell library $file is missing"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return [bench::library_cell $text $name]
}

# wiring capacitance of one net of a flat cell, the sum of its capacitors to every other net, in F
proc bench::wiring {netlist cell net} {
    set cells [bench::subcircuits $netlist]
    set key [string tolower $cell]
    if {![dict exists $cells $key]} {
        error "netlist: no subcircuit $cell in the simulated netlist"
    }
    set net [string tolower $net]
    set total 0.0
    set count 0
    foreach words [dict get $cells $key lines] {
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {$net ni [string tolower [lrange $words 1 2]]} {
            continue
        }
        set value [lindex $words 3]
        if {![string is double -strict $value]} {
            error "netlist: capacitor [lindex $words 0] of $cell has the value '$value'"
        }
        set total [expr {$total + $value}]
        incr count
    }
    if {!$count} {
        error "netlist: no capacitor on $net in $cell"
    }
    return $total
}

# vectors of one device parameter of a cell, schematic or extracted
# Returns pairs of vector and sign, the scale from their sum to the one
# schematic device, and how bench::combine joins them. The sign marks a finger
# whose drain and source are swapped. An extraction splits fingers and may swap drain and
# source, so its devices are found by model, gate and channel nodes.
proc bench::device_vectors {netlist schematic cell prefix path parameter} {
    set cells [bench::subcircuits $netlist]
    set key [string tolower $cell]
    if {![dict exists $cells $key]} {
        error "netlist: no subcircuit $cell in the simulated netlist"
    }
    set device [bench::flat_device $schematic $cell $path]
    set model [dict get $device model]
    set flat [bench::is_flat [dict get $cells $key]]
    set combine [expr {$parameter eq "id" ? "sum" : ($parameter eq "vds" ? "first" : "raw")}]
    if {!$flat} {
        return [dict create vectors [list [list "@m.$prefix.$path.m$model\[$parameter\]" 1]] scale 1.0 combine $combine]
    }

    lassign [string tolower [dict get $device nodes]] drain gate source
    set vectors {}
    set width 0.0
    foreach words [dict get $cells $key lines] {
        lassign [bench::instance_parts $words] nodes subcircuit
        if {[string tolower $subcircuit] ne [string tolower $model] || [llength $nodes] != 4} {
            continue
        }
        lassign [string tolower $nodes] d g s
        if {$g ne $gate} {
            continue
        }
        if {$d eq $drain && $s eq $source} {
            set sign 1
        } elseif {$d eq $source && $s eq $drain} {
            set sign -1
        } else {
            continue
        }
        set name [string tolower [lindex $words 0]]
        lappend vectors [list "@m.$prefix.$name.m$model\[$parameter\]" $sign]
        set width [expr {$width + [bench::parameter $words w]}]
    }
    if {![llength $vectors]} {
        error "netlist: no extracted device of $cell matches $path ($model, gate $gate, channel $drain $source)"
    }
    return [dict create vectors $vectors scale [expr {[dict get $device w] / $width}] combine $combine]
}

# one device quantity from the values of its vectors, in their order
# A current sums the fingers and scales the sum to one schematic device.
# Other parameters take the first finger. ngspice gives a finger's id in its
# direction of conduction whatever its terminal order, so only vds takes the
# sign of a swapped finger.
proc bench::combine {found values} {
    set vectors [dict get $found vectors]
    switch [dict get $found combine] {
        sum {
            set total 0.0
            foreach value $values {
                set total [expr {$total + $value}]
            }
            return [expr {$total * [dict get $found scale]}]
        }
        first {
            return [expr {[lindex $vectors 0 1] * [lindex $values 0]}]
        }
        default {
            return [lindex $values 0]
        }
    }
}

# the schematic text of the cells that a path runs through
proc bench::schematic_text {cells} {
    variable root
    set text {}
    foreach cell $cells {
        set handle [open [file join $root circuits $cell.spice]]
        append text [read $handle] \n
        close $handle
    }
    return $text
}
