# Sense core layout

if {[info exists env(SENSE_CORE_OUT)]} {
    set out_dir $env(SENSE_CORE_OUT)
} else {
    set out_dir build/gds
}
file mkdir $out_dir
puts "sense_core: drawing into $out_dir"

drc off
snap internal
load sense_core -silent
box values 0 0 0 0

# Geometry in um
# Every horizontal wire is a metal3 bus and every vertical one a metal2 strap,
# so wires only meet where a via2 joins them.
set bus_pitch 0.9
set bus_half 0.2
set seg_gap 0.6
set trunk_pitch 0.9

proc iu {x} {return [expr {round($x * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

# via1 with its extra enclosure along the wire it lands on
proc via1 {x y {m1dir ns}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    if {$m1dir eq "ns"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

proc strap {x y1 y2 {half 0.07}} {
    rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Substrate or well tap strip, contact, local interconnect and metal1
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "n"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y - 0.145}] [expr {$x2 + 0.12}] [expr {$y + 0.145}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

# Segments
# A segment is one generated transistor: its model, finger width and length,
# the net of each source/drain strip from left to right, and the gate net of
# each finger. Strips alternate between fingers, so a drain strip inside a
# segment serves two fingers of one unit.

proc seg {model w l strips gates} {
    if {[llength $strips] != [llength $gates] + 1} {
        error "segment $model: [llength $strips] strips for [llength $gates] fingers"
    }
    return [list $model $w $l $strips $gates]
}

proc single {model w l drain gate source} {
    return [seg $model $w $l [list $drain $source] [list $gate]]
}

proc dummy {model w l rail} {
    return [single $model $w $l $rail $rail $rail]
}

# Build a segment of two-finger units on one source
# A half unit (one finger) ends the segment on its own drain.
proc unit_segment {model w l drains source gate_of {half ""}} {
    set strips [list $source]
    set gates {}
    foreach drain $drains {
        set gate [dict get $gate_of $drain]
        lappend strips $drain $source
        lappend gates $gate $gate
    }
    if {$half ne ""} {
        lappend strips $half
        lappend gates [dict get $gate_of $half]
    }
    return [seg $model $w $l $strips $gates]
}

# Put a dummy at both ends of a row
# The dummies have their own diffusion with every terminal on the rail, so
# LVS drops them as shorted.
proc ended {segs rail} {
    lassign [lindex $segs 0] model w l
    set first [dummy $model $w $l $rail]
    lassign [lindex $segs end] model w l
    set last [dummy $model $w $l $rail]
    return [list $first {*}$segs $last]
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt

# Rows

# Twin nets, swapped in a mirrored half
set twin_of [dict create OUTP OUTN XPRE_AP XPRE_AN XPRE_LP XPRE_LN INN INP XDAC_KP XDAC_KN]
foreach bit {4 3 2 1 0 H} {dict set twin_of XDAC_D$bit XDAC_E$bit}
foreach {a b} {XLAT_X1 XLAT_X2 XLAT_LA XLAT_LB XLAT_SA XLAT_SB Q QB XLAT_QP1 XLAT_RP1} {
    dict set twin_of $a $b
}
foreach {a b} [dict get $twin_of] {dict set twin_of $b $a}

proc swapped {nets} {
    global twin_of
    set result {}
    foreach net $nets {
        lappend result [expr {[dict exists $twin_of $net] ? [dict get $twin_of $net] : $net}]
    }
    return $result
}

# Rows drawn mirrored about the axis
# The right half is given from the axis outward as drains of two-finger
# units, with an optional single finger at the outer end. The left half is
# its mirror image with every net swapped for its twin, and the two halves
# share the source strip on the axis.
proc mirrored_units {model w l right half source gate_of} {
    set strips [list $source]
    foreach drain $right {lappend strips $drain $source}
    if {$half ne ""} {lappend strips $half}
    set strips [concat [lrange [swapped [lreverse $strips]] 0 end-1] $strips]
    set gates {}
    for {set i 0} {$i < [llength $strips] - 1} {incr i} {
        set drain [lindex $strips $i]
        if {$drain eq $source} {set drain [lindex $strips [expr {$i + 1}]]}
        lappend gates [dict get $gate_of $drain]
    }
    return [seg $model $w $l $strips $gates]
}

# DAC units
# Each bit keeps to one column band, so its node stays short.
set dac_gates [dict create]
foreach bit {4 3 2 1 0 H} {
    dict set dac_gates XDAC_D$bit VBU
}
proc dac_row {units half dummy} {
    global pfet dac_gates
    set drains {}
    foreach unit $units {lappend drains XDAC_$unit}
    if {$half ne ""} {set half XDAC_$half}
    return [ended [concat $dummy [list [unit_segment $pfet 1 4 $drains VDD $dac_gates $half]]] VDD]
}

# Off dummies of the DAC units
# The dummies of the three small bits stand in the row of their units. Those
# of the three large bits have long fingers in a row of their own above the
# units, so that their trunks run about the length of their twins'.
set row_spec(units1) [list p [dac_row {D4 D4 D3 D2} D0 [list [single $pfet 1 4 VDD VDD XDAC_E0]]]]
set row_spec(units2) [list p [dac_row {D4 D4 D3 D2} DH [list [seg $pfet 2 4 {VDD XDAC_EH VDD} {VDD VDD}]]]]
set row_spec(units3) [list p [dac_row {D4 D4 D3 D1} "" [list [seg $pfet 1 4 {VDD XDAC_E1 VDD} {VDD VDD}]]]]
set row_spec(units4) [list p [dac_row {D4 D4 D3} "" {}]]
set segs {}
foreach {bit w} {2 2 3 5} {
    lappend segs [seg $pfet $w 4 [list VDD XDAC_E$bit VDD] {VDD VDD}]
}
lappend segs [seg $pfet 7 4 {VDD XDAC_E4 VDD XDAC_E4 VDD} [lrepeat 4 VDD]]
set row_spec(dummies) [list p [ended $segs VDD]]

# Build a row from its right half, given from the axis outward
# A segment listed in lone has no twin, so its mirror is a dummy on the rail.
proc mirrored_row {right rail {center {}} {lone {}}} {
    set left {}
    set index 0
    foreach s $right {
        lassign $s model w l strips gates
        if {$index in $lone} {
            set left [linsert $left 0 [dummy $model $w $l $rail]]
        } else {
            set left [linsert $left 0 [seg $model $w $l [swapped [lreverse $strips]] [swapped [lreverse $gates]]]]
        }
        incr index
    }
    return [concat $left $center $right]
}

# DAC steering switches, D on the right and E mirrored on the left
# The bit inverters stand at the far ends, away from the outputs.
set segs {}
foreach {bit w} {4 2 3 1 2 0.5 1 0.42 0 0.42} {
    lappend segs [single $pfet $w 0.15 OUTP XDAC_T${bit}B XDAC_D$bit]
    lappend segs [seg $pfet $w 0.15 [list XDAC_D$bit OUTN] [list T$bit]]
}
lappend segs [single $pfet 0.42 0.15 OUTN XDAC_CALB XDAC_DH]
lappend segs [seg $pfet 0.42 0.15 {XDAC_DH VSS} {CAL}]
set segs [mirrored_row $segs VDD {} [list [expr {[llength $segs] - 1}]]]
set inverters_left {}
foreach bit {4 3 2} {lappend inverters_left [single $pfet 0.84 0.15 XDAC_T${bit}B T$bit VDD]}
set inverters_right {}
foreach bit {1 0} {lappend inverters_right [single $pfet 0.84 0.15 XDAC_T${bit}B T$bit VDD]}
lappend inverters_right [single $pfet 0.84 0.15 XDAC_CALB CAL VDD]
set segs [concat $inverters_left $segs $inverters_right]
set row_spec(switches) [list p [ended $segs VDD]]

# Preamplifier loads, switches and holds, mirrored about the equalizer
# The lvt and plain devices alternate here, so the segments stand further apart.
set segs {}
lappend segs [seg $pfet_lvt 1.75 0.35 {XPRE_LP OUTP XPRE_LP} {OUTP OUTP}]
lappend segs [seg $pfet 2 0.15 {XPRE_LP VDD} {PRE_EN_B}]
lappend segs [single $pfet 4 0.15 OUTP PRE_EN_B XPRE_AP]
lappend segs [seg $pfet_lvt 0.84 0.35 {OUTP VOP} {XPRE_LOADS_ON}]
lappend segs [single $pfet 0.84 0.15 XPRE_LOADS_ON PRE_EN_B VDD]
set segs [mirrored_row $segs VDD [list [single $pfet_lvt 2 0.35 OUTP EN OUTN] [single $pfet_lvt 2 0.35 OUTN EN OUTP]] [list [expr {[llength $segs] - 1}]]]
set row_spec(loads) [list p [ended $segs VDD] 1.0]

# Auxiliary sources, AP on the right and AN mirrored on the left
set aux_gates [dict create XPRE_AN VBP XPRE_AP VBP]
set row_spec(auxiliary) [list p [ended [list [mirrored_units $pfet 2 0.5 \
    {XPRE_AP XPRE_AP XPRE_AP XPRE_AP} "" VDD $aux_gates]] VDD]]

# Turn a row end for end
proc reversed {segs} {
    set result {}
    foreach s [lreverse $segs] {
        lassign $s model w l strips gates
        lappend result [seg $model $w $l [lreverse $strips] [lreverse $gates]]
    }
    return $result
}

# Latch pull-ups, resets, buffers and SR stage, mirrored about the centre
# The rows are listed with the OUTN half first and then turned, so that the
# half on OUTP stands on the right with the rest of the OUTP side.
set segs [list [dummy $pfet 0.84 0.15 VDD]]
lappend segs [single $pfet 0.84 0.15 XLAT_X1 LCLK VDD]
lappend segs [single $pfet 0.84 0.15 XLAT_LA LCLK VDD]
lappend segs [single $pfet 1 0.15 XLAT_LA XLAT_LB VDD]
lappend segs [single $pfet 1.68 0.15 XLAT_SA XLAT_LA VDD]
lappend segs [single $pfet 3.36 0.15 XLAT_QP1 XLAT_SB VDD]
lappend segs [single $pfet 3.36 0.15 Q QB XLAT_QP1]
lappend segs [single $pfet 3.36 0.15 XLAT_RP1 Q QB]
lappend segs [single $pfet 3.36 0.15 VDD XLAT_SA XLAT_RP1]
lappend segs [single $pfet 1.68 0.15 VDD XLAT_LB XLAT_SB]
lappend segs [single $pfet 1 0.15 VDD XLAT_LA XLAT_LB]
lappend segs [single $pfet 0.84 0.15 VDD LCLK XLAT_LB]
lappend segs [single $pfet 0.84 0.15 VDD LCLK XLAT_X2]
lappend segs [dummy $pfet 0.84 0.15 VDD]
set row_spec(latch_p) [list p [reversed $segs]]

# Latch input pair, regenerative pair, buffers, SR stage and tail, mirrored
# The low-threshold and plain devices alternate here, so the segments stand further apart.
set segs [list [dummy $nfet 0.42 0.15 VSS]]
lappend segs [single $nfet 0.42 4 XLAT_T VBN VSS]
lappend segs [single $nfet_lvt 4 0.5 XLAT_X1 OUTP XLAT_T]
lappend segs [single $nfet_lvt 1 0.15 XLAT_LA XLAT_LB XLAT_X1]
lappend segs [single $nfet 0.84 0.15 XLAT_SA XLAT_LA VSS]
lappend segs [single $nfet 0.84 0.15 Q XLAT_SB VSS]
lappend segs [single $nfet 0.84 0.15 Q QB VSS]
lappend segs [single $nfet 4 0.15 XLAT_T LCLK VSS]
lappend segs [single $nfet 4 0.15 VSS LCLK XLAT_T]
lappend segs [single $nfet 0.84 0.15 VSS Q QB]
lappend segs [single $nfet 0.84 0.15 VSS XLAT_SA QB]
lappend segs [single $nfet 0.84 0.15 VSS XLAT_LB XLAT_SB]
lappend segs [single $nfet_lvt 1 0.15 XLAT_X2 XLAT_LA XLAT_LB]
lappend segs [single $nfet_lvt 4 0.5 XLAT_T OUTN XLAT_X2]
lappend segs [single $nfet 0.42 4 VSS VBN XLAT_T]
lappend segs [dummy $nfet 0.42 0.15 VSS]
set row_spec(latch_n) [list n [reversed $segs] 1.0]

# Tail switch, load-on inverter and bit inverters
set segs [list [dummy $nfet 0.42 0.15 VSS]]
lappend segs [single $nfet 4 0.15 XPRE_M PRE_EN XPRE_T]
lappend segs [single $nfet 0.42 0.15 XPRE_LOADS_ON PRE_EN_B VSS]
foreach bit {4 3 2 1 0} {
    lappend segs [single $nfet 0.42 0.15 XDAC_T${bit}B T$bit VSS]
}
lappend segs [single $nfet 0.42 0.15 XDAC_CALB CAL VSS]
lappend segs [dummy $nfet 0.42 0.15 VSS]
set row_spec(small_n) [list n $segs]

# Input pair, common centroid over two rows
# A fingers are XMP (OUTN, INP), B fingers XMN (OUTP, INN). Each row holds
# five of each as A B B A A B B A A B, and the second row swaps A and B.
proc pair_segment {a b ga gb} {
    global nfet
    set s XPRE_S
    set strips [list $a $s $b $s $a $s $b $s $a $s $b]
    set gates [list $ga $gb $gb $ga $ga $gb $gb $ga $ga $gb]
    return [seg $nfet 1 1 $strips $gates]
}

# Sink cascodes at the ends of the first pair row
# Their drains then join the output buses of the pair's own channel.
set row_spec(pair1) [list n [ended [list [single $nfet 1.3 0.5 XDAC_KN VBC OUTN] \
    [pair_segment OUTN OUTP INP INN] [single $nfet 1.3 0.5 OUTP VBC XDAC_KP]] VSS]]
set row_spec(pair2) [list n [ended [list [pair_segment OUTP OUTN INN INP]] VSS]]

# Cascode and tail, each one interleaved segment
set cascode_gates [dict create XPRE_S VBC]
set row_spec(cascode) [list n [ended [list [unit_segment $nfet 1 0.5 [lrepeat 10 XPRE_S] XPRE_M $cascode_gates]] VSS]]
set tail_gates [dict create XPRE_T VBN]
set row_spec(tail) [list n [ended [list [unit_segment $nfet 1 1 [lrepeat 10 XPRE_T] VSS $tail_gates]] VSS]]

# Common-mode sinks in common centroid, on the cascode sources
# The fingers keep the schematic's 7.75 um, in the model bin of the bias
# block's reference fingers, because a finger in another bin mirrors a
# different current.
set strips {VSS XDAC_KN VSS XDAC_KP VSS XDAC_KP VSS XDAC_KN VSS}
set row_spec(sinks) [list n [ended [list [seg $nfet 7.75 4 $strips [lrepeat 8 VBS]]] VSS]]

# Charge-cancelling capacitors, top plate first
set row_spec(caps) [list cap [list {XPRE_VBN_CAP VBN PRE_EN_B 1.6} {XPRE_VBP_CAP VBP PRE_EN 1.3}]]

# Order, top to bottom
# The rows on the outputs sit together, between the DAC above and the tail
# below. A flipped row faces the row above and shares its strip channel, so
# the DAC units, the latch halves and the input pair each meet on one channel.
# The latch rows lead their gates to the strip side as well.
set flipped {units2 units4 auxiliary latch_n pair2 sinks}
set inward {latch_p latch_n}
set rows {}
foreach name {dummies units1 units2 units3 units4 switches loads auxiliary latch_p
              latch_n pair1 pair2 sinks small_n cascode tail caps} {
    lassign $row_spec($name) kind segs gap
    set in [expr {$name in $inward}]
    if {$gap eq ""} {set gap [expr {$in ? 1.0 : $seg_gap}]}
    lappend rows [list $kind $name $segs $gap [expr {$name in $flipped}] $in]
}

# Device cells
# One generated cell for each size, placed by its origin at the gate centre.
set cell_count 0
proc device_cell {model w l nf} {
    global device_cells cell_count
    set key "$model $w $l $nf"
    if {[info exists device_cells($key)]} {return $device_cells($key)}
    incr cell_count
    box values 0 0 0 0
    magic::gencell sky130::$model probe$cell_count w $w l $l nf $nf m 1 \
        guard 0 full_metal 1 viasrc 100 viadrn 100 viagate 100
    set name [instance list celldef probe$cell_count]
    select cell probe$cell_count
    set bbox [box values]
    delete
    set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}]
    set device_cells($key) [list $name $width]
    return $device_cells($key)
}

# The kit's cap check rounds plates under 2 um up to 2 um, so the draw
# routine is called directly to keep the schematic's plate sizes.
proc cap_cell {side} {
    global cell_count
    incr cell_count
    set name sense_core_mim_$cell_count
    cellname create $name
    pushstack $name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict create w $side l $side nx 1 ny 1 \
        dummy 0 square 0 lmin 1.0 wmin 1.0 lmax 30.0 wmax 30.0 dc 0 bconnect 0 tconnect 0 \
        ccov 100 val 1 carea 2.00 cperi 0.19 class capacitor]
    popstack
    return $name
}

proc place {cell x y name} {
    getcell $cell child 0 0 parent [iu $x] [iu $y]
    identify $name
}

proc pitch_of {l nf} {
    set finger [expr {$nf > 1 && $l < 0.185 ? 0.185 : $l}]
    return [expr {$finger + 0.29}]
}

proc gate_pad {kind w} {
    return [expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}]
}

# Terminals
# Each row gives terminals that rise to its upper channel and terminals that
# fall to its lower one: x, start y, the layer the strap starts from, and the
# net. A row normally has its gates up and its strips and tap down. A flipped
# row has them the other way round and uses the lower gate pads.
# Rows are centred on the axis, x = 0
proc row_width {kind segs gap inward} {
    if {$kind eq "cap"} {
        set width 0
        foreach cap $segs {set width [expr {$width + [lindex $cap 3] + 4.45}]}
        return [expr {$width - 1.5}]
    }
    set width [expr {$inward ? 1.0 : 0.0}]
    foreach s $segs {
        lassign $s model w l strips gates
        lassign [device_cell $model $w $l [llength $gates]] cell cell_width
        set width [expr {$width + $cell_width + $gap}]
    }
    return [expr {$width - $gap}]
}

set row_index 0
set right_edge 0
set left_edge 0
foreach row $rows {
    lassign $row kind name segs gap flip inward
    set gate_side {}
    set strip_side {}
    set x [expr {-[row_width $kind $segs $gap $inward] / 2.0}]
    set row_left($row_index) $x
    set gate_reach 0
    set strip_reach 0
    set placed {}
    if {$kind eq "cap"} {
        foreach cap $segs {
            lassign $cap label top_net bottom_net side
            set cell [cap_cell $side]
            set half [expr {$side / 2.0}]
            set cx [expr {$x + $half + 1.45}]
            lappend placed [list $cell $cx $label]
            # Bottom plate tab on metal3, top plate lifted on metal4 to a via3 stack
            set plate_top [expr {$half + 0.2}]
            lappend gate_side [list [expr {$cx + $half + 0.35}] [expr {$plate_top + 0.6}] m3 $bottom_net]
            lappend gate_side [list [expr {$cx - 0.73}] [expr {$plate_top + 2.0}] m3v $top_net]
            set gate_reach [expr {max($gate_reach, $plate_top + 2.4)}]
            set strip_reach [expr {max($strip_reach, $plate_top)}]
            set x [expr {$cx + $half + 3.0}]
        }
    } else {
        set index -1
        foreach s $segs {
            incr index
            lassign $s model w l strips gates
            set nf [llength $gates]
            lassign [device_cell $model $w $l $nf] cell width
            set cx [expr {$x + $width / 2.0}]
            lappend placed [list $cell $cx $model]
            set pitch [pitch_of $l $nf]
            set pad [gate_pad $kind $w]
            for {set j 0} {$j <= $nf} {incr j} {
                set sx [expr {$cx + ($j - $nf / 2.0) * $pitch}]
                lappend strip_side [list $sx 0 m1 [lindex $strips $j]]
            }
            if {$inward} {
                # Gate led sideways along its lower pad, past the outer strip
                # The left half of the row leads it right and the right half
                # left, so that mirrored devices stay mirrored.
                if {$nf != 1} {error "row $name: an inward gate needs a single finger"}
                set toward [expr {$index < [llength $segs] / 2.0 ? 1 : -1}]
                set gx [expr {$cx + $toward * ($pitch / 2.0 + 0.5)}]
                lappend strip_side [list $gx [expr {-$pad}] m1s [lindex $gates 0] $cx]
                set gate_reach [expr {max($gate_reach, $pad + 0.115)}]
                set strip_reach [expr {max($strip_reach, $pad + 0.13)}]
            } else {
                for {set i 0} {$i < $nf} {incr i} {
                    set gx [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}]
                    lappend gate_side [list $gx [expr {$pad + 0.15}] m1g [lindex $gates $i] $pad]
                }
                set gate_reach [expr {max($gate_reach, $pad + 0.15 + 0.18)}]
                set strip_reach [expr {max($strip_reach, $pad + 0.115)}]
            }
            set x [expr {$x + $width + $gap}]
            # Room for the two gates that meet at the centre
            if {$inward && $index == [llength $segs] / 2 - 1} {set x [expr {$x + 1.0}]}
        }
        set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
        set tap_offset [expr {$strip_reach + 0.5}]
        lappend strip_side [list [expr {$row_left($row_index) - 1.7}] [expr {-$tap_offset}] m1 $rail]
        lappend strip_side [list [expr {-$row_left($row_index) + 1.7}] [expr {-$tap_offset}] m1 $rail]
        set strip_reach [expr {$tap_offset + 0.3}]
        set row_tap($row_index) $tap_offset
    }
    if {$flip} {
        set up {}
        set down {}
        foreach t $strip_side {lappend up [lreplace $t 1 1 [expr {-[lindex $t 1]}]]}
        foreach t $gate_side {
            lassign $t tx ty layer net pad
            lappend down [list $tx [expr {-$ty}] $layer $net [expr {-$pad}]]
        }
        set top $strip_reach
        set bottom $gate_reach
        if {[info exists row_tap($row_index)]} {set row_tap($row_index) [expr {-$row_tap($row_index)}]}
    } else {
        set up $gate_side
        set down $strip_side
        set top $gate_reach
        set bottom $strip_reach
    }
    set right_edge [expr {max($right_edge, $x)}]
    set left_edge [expr {min($left_edge, $row_left($row_index))}]
    set row_up($row_index) $up
    set row_down($row_index) $down
    set row_top($row_index) $top
    set row_bottom($row_index) $bottom
    set row_kind($row_index) $kind
    set row_name($row_index) $name
    set row_cells($row_index) $placed
    incr row_index
}
set row_total $row_index

# Channels and rows, top down
# Channel c lies above row c. Its upper tracks carry what falls from row c-1
# and its lower tracks what rises from row c. A net met from both sides may
# share one track in the middle. Where a strap from above would pass a strap
# from below of another shared net, the first net's track must lie higher;
# nets caught in a loop of such demands get a track on each side instead,
# joined through their trunk.

# Pairs that must see the same wiring
# left_nets names the members that stand on the OUTN side of the axis.
set twins {{OUTN OUTP} {INP INN} {XPRE_AN XPRE_AP} {XPRE_LN XPRE_LP} {XDAC_KN XDAC_KP}}
foreach bit {4 3 2 1 0 H} {lappend twins [list XDAC_D$bit XDAC_E$bit]}
lappend twins {XLAT_QP1 XLAT_RP1} {Q QB} {XLAT_SA XLAT_SB} {XLAT_LA XLAT_LB} {XLAT_X1 XLAT_X2}
set sensitive [concat {*}$twins]

# Bias nets keep two empty tracks from their neighbours
# A bus beside the falling PRE_EN_B carried VBP 40 mV down as the window opened.
set bias_nets {VBP VBN VBC VBS VBU VOP}
set left_nets {OUTN INP XPRE_AN XPRE_LN XDAC_KN XLAT_X2 XLAT_LB XLAT_SB XLAT_RP1 QB}
# The MSB units stand left of the axis, so D4 takes the left trunk
foreach bit {3 2 1 0 H} {lappend left_nets XDAC_E$bit}
set partner {}
foreach pair $twins {
    lassign $pair first second
    dict set partner $first $second
    dict set partner $second $first
}

proc nets_of {terminals} {
    set nets {}
    foreach t $terminals {lappend nets [lindex $t 3]}
    return [lsort -unique $nets]
}

# Order the tracks of one side
# Twin nets lie nearest the row in adjacent pairs, so their straps stay short
# and both members of a pair cross the same tracks. The twins swap from
# channel to channel.
proc order_tracks {nets nearest_first} {
    global twins pair_swap
    set group {}
    foreach pair $twins {
        lassign $pair first second
        if {$first in $nets && $second in $nets} {
            set nets [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $nets $first] $second]
            if {[dict exists $pair_swap $first] && [dict get $pair_swap $first]} {lassign [list $second $first] first second}
            lappend group $first $second
        }
    }
    if {$nearest_first} {return [concat $group $nets]}
    return [concat $nets [lreverse $group]]
}

# Put empty tracks beside every twin net
# A DAC node sits on one output and its twin on the other, so a close
# neighbour would couple the outputs. Twins keep one empty track between
# them and two from anything else, so each member meets the same neighbours.
# Tracks are side,net pairs here.
proc spaced {tracks} {
    global sensitive partner bias_nets
    set result {}
    set last ""
    set last_split 0
    foreach track $tracks {
        set net [lindex [split [lindex [split $track ,] 1] +] 0]
        set split [string match *+* $track]
        if {$last ne "" && !($split && $last_split) && ($net in $sensitive || $last in $sensitive)} {
            lappend result gap
            if {![dict exists $partner $net] || [dict get $partner $net] ne $last} {lappend result gap}
        } elseif {$last ne "" && !($split && $last_split) && ($net in $bias_nets || $last in $bias_nets)} {
            lappend result gap gap
        }
        lappend result $track
        set last $net
        set last_split $split
    }
    return $result
}

# Let twins that keep to opposite halves share one track
# Each member's bus then ends short of the axis, and the two are exact
# mirror images.
proc merge_halves {tracks from_above from_below} {
    global twins left_nets
    foreach pair $twins {
        lassign $pair first second
        foreach side {down up both} {
            set at [lsearch -exact $tracks $side,$first]
            set other [lsearch -exact $tracks $side,$second]
            if {$at < 0 || $other < 0} continue
            set xs_first {}
            set xs_second {}
            if {$side ne "up"} {
                lappend xs_first {*}[xs_of $from_above $first]
                lappend xs_second {*}[xs_of $from_above $second]
            }
            if {$side ne "down"} {
                lappend xs_first {*}[xs_of $from_below $first]
                lappend xs_second {*}[xs_of $from_below $second]
            }
            if {$second in $left_nets} {lassign [list $xs_second $xs_first] xs_first xs_second}
            if {[tcl::mathfunc::max {*}$xs_first] < -0.7 && [tcl::mathfunc::min {*}$xs_second] > 0.7} {
                set tracks [lreplace $tracks $at $at $side,$first+$second]
                set tracks [lsearch -all -inline -not -exact $tracks $side,$second]
            }
        }
    }
    return $tracks
}

proc xs_of {terminals net} {
    set xs {}
    foreach t $terminals {
        if {[lindex $t 3] eq $net} {lappend xs [lindex $t 0]}
    }
    return $xs
}

proc crosses {above below {same 0}} {
    foreach xa $above {
        foreach xb $below {
            set gap [expr {abs($xa - $xb)}]
            if {$gap < 0.5 && !($same && $gap < 0.001)} {return 1}
        }
    }
    return 0
}

# Order shared nets so that no two straps pass each other
proc share {candidates from_above from_below} {
    global twins
    foreach a $candidates {set before($a) {}}
    foreach a $candidates {
        foreach b $candidates {
            if {$a ne $b && [crosses [xs_of $from_above $a] [xs_of $from_below $b]]} {
                lappend before($b) $a
            }
        }
    }
    set order {}
    set left $candidates
    while {[llength $left]} {
        set next ""
        foreach net $left {
            set ready 1
            foreach other $before($net) {
                if {$other in $left} {
                    set ready 0
                    break
                }
            }
            if {$ready} {
                set next $net
                break
            }
        }
        if {$next eq ""} {
            set left [lrange $left 1 end]
            continue
        }
        lappend order $next
        set left [lsearch -all -inline -not -exact $left $next]
    }
    # Twins share alike where both meet the channel
    set present [nets_of [concat $from_above $from_below]]
    foreach pair $twins {
        lassign $pair first second
        if {$first ni $present || $second ni $present} continue
        if {($first in $order) != ($second in $order)} {
            set order [lsearch -all -inline -not -regexp $order "^($first|$second)\$"]
        }
    }
    return $order
}

# Each pair swaps its order from one of its channels to the next
set turns {}
set pair_swap {}
set cursor 0.0
for {set c 0} {$c <= $row_total} {incr c} {
    set from_above [expr {$c > 0 ? $row_down([expr {$c - 1}]) : {}}]
    set from_below [expr {$c < $row_total ? $row_up($c) : {}}]
    set above_nets [nets_of $from_above]
    set below_nets [nets_of $from_below]
    foreach pair $twins {
        lassign $pair first second
        if {$first in [concat $above_nets $below_nets]} {
            dict incr turns $first
            dict set pair_swap $first [expr {[dict get $turns $first] % 2}]
        }
    }
    set candidates {}
    foreach net [order_tracks $above_nets 0] {
        if {$net in $below_nets && ![crosses [xs_of $from_above $net] [xs_of $from_below $net] 1]} {
            lappend candidates $net
        }
    }
    set shared [share $candidates $from_above $from_below]
    set tracks {}
    set above_only [lsearch -all -inline -not -regexp $above_nets "^([join $shared |])\$"]
    set below_only [lsearch -all -inline -not -regexp $below_nets "^([join $shared |])\$"]
    foreach net [order_tracks $above_only 1] {lappend tracks down,$net}
    foreach net $shared {lappend tracks both,$net}
    foreach net [order_tracks $below_only 0] {lappend tracks up,$net}
    set tracks [merge_halves $tracks $from_above $from_below]
    set cursor [expr {$cursor - 0.6}]
    foreach track [spaced $tracks] {
        if {$track ne "gap"} {
            lassign [split $track ,] side nets
            foreach net [split $nets +] {
                set bus_y($c,$side,$net) [expr {$cursor - $bus_pitch / 2.0}]
            }
        }
        set cursor [expr {$cursor - $bus_pitch}]
    }
    set channel_shared($c) $shared
    if {$c < $row_total} {
        set cursor [expr {$cursor - 0.6}]
        set row_y($c) [expr {$cursor - $row_top($c)}]
        set cursor [expr {$row_y($c) - $row_bottom($c)}]
    }
}

# Devices
puts "sense_core: placing $row_total rows"
for {set r 0} {$r < $row_total} {incr r} {
    set count 0
    foreach item $row_cells($r) {
        lassign $item cell cx label
        if {$row_kind($r) eq "cap"} {
            place $cell $cx $row_y($r) $label
        } else {
            place $cell $cx $row_y($r) $row_name($r)_[incr count]
        }
    }
}

set straps {}

# Straps from terminals to buses
# bus_span collects the x extent of every bus.
proc reach {key x} {
    global bus_span
    if {[info exists bus_span($key)]} {
        lassign $bus_span($key) low high
        set bus_span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set bus_span($key) [list $x $x]
    }
}

proc terminal {t y0 key} {
    global bus_y net_xs straps
    lassign $t x y layer net pad
    lappend net_xs($net) $x
    set y [expr {$y0 + $y}]
    set target $bus_y($key)
    switch $layer {
        m1 {
            via1 $x $y ns
        }
        m1g {
            rect m1 [expr {$x - 0.13}] [expr {$y0 + $pad}] [expr {$x + 0.13}] $y
            via1 $x $y ew
            # Widen the unused gate pad to the minimum metal1 area
            rect m1 [expr {$x - 0.18}] [expr {$y0 - $pad - 0.13}] [expr {$x + 0.18}] [expr {$y0 - $pad + 0.13}]
        }
        m1s {
            rect m1 [expr {min($x, $pad) - 0.13}] [expr {$y - 0.13}] [expr {max($x, $pad) + 0.13}] [expr {$y + 0.13}]
            via1 $x $y ew
            set mirror [expr {2 * $y0 - $y}]
            rect m1 [expr {$pad - 0.18}] [expr {$mirror - 0.13}] [expr {$pad + 0.18}] [expr {$mirror + 0.13}]
        }
        m3 {
            via2 $x $y
        }
        m3v {
            via3 $x $y
            via2 $x $y
        }
    }
    strap $x $y $target
    via2 $x $target
    lappend straps [list $x [expr {min($y, $target)}] [expr {max($y, $target)}] $net]
    reach $key $x
}

for {set r 0} {$r < $row_total} {incr r} {
    foreach t $row_up($r) {
        set net [lindex $t 3]
        set side [expr {$net in $channel_shared($r) ? "both" : "up"}]
        terminal $t $row_y($r) $r,$side,$net
    }
    set c [expr {$r + 1}]
    foreach t $row_down($r) {
        set net [lindex $t 3]
        set side [expr {$net in $channel_shared($c) ? "both" : "down"}]
        terminal $t $row_y($r) $c,$side,$net
    }
}

# Taps and wells
for {set r 0} {$r < $row_total} {incr r} {
    if {$row_kind($r) eq "cap"} continue
    set tap_y [expr {$row_y($r) - $row_tap($r)}]
    tap_strip $row_kind($r) [expr {$row_left($r) - 1.9}] [expr {-$row_left($r) + 1.9}] $tap_y
}
set well_top ""
for {set r 0} {$r < $row_total} {incr r} {
    if {$row_kind($r) ne "p"} continue
    set high [expr {$row_y($r) + $row_top($r) + 0.3}]
    set low [expr {$row_y($r) - $row_bottom($r) - 0.2}]
    if {$well_top eq ""} {set well_top $high}
    set well_bottom $low
}
set well_edge [expr {max(-$left_edge, $right_edge) + 2.4}]
rect nwell -$well_edge $well_bottom $well_edge $well_top

# Capacitor plates out to their vias
for {set r 0} {$r < $row_total} {incr r} {
    if {$row_kind($r) ne "cap"} continue
    foreach cap [lindex [lindex $rows $r] 2] item $row_cells($r) {
        set half [expr {[lindex $cap 3] / 2.0}]
        set cx [lindex $item 1]
        set cy $row_y($r)
        set plate_top [expr {$cy + $half + 0.2}]
        rect m3 [expr {$cx + $half + 0.1}] [expr {$plate_top - 0.2}] [expr {$cx + $half + 0.6}] [expr {$plate_top + 0.8}]
        rect m4 [expr {$cx - 0.93}] $cy [expr {$cx - 0.53}] [expr {$plate_top + 2.2}]
        rect m3 [expr {$cx - 1.03}] [expr {$plate_top + 1.7}] [expr {$cx - 0.43}] [expr {$plate_top + 2.3}]
    }
}

# Give twin nets mirrored buses in every channel
foreach pair $twins {
    lassign $pair first second
    foreach key [array names bus_span *,$first] {
        set twin [string range $key 0 end-[string length $first]]$second
        if {![info exists bus_span($twin)]} continue
        lassign $bus_span($key) low high
        lassign $bus_span($twin) twin_low twin_high
        set low [expr {min($low, -$twin_high)}]
        set high [expr {max($high, -$twin_low)}]
        set bus_span($key) [list $low $high]
        set bus_span($twin) [list [expr {-$high}] [expr {-$low}]]
    }
}

# Trunks
# Every net with more than one bus gets a vertical metal4 trunk. Twins take
# the free mirrored places nearest the axis, at least three pitches from any
# other trunk. Any other net takes a place near the middle of its own straps,
# six pitches clear of a twin, and never runs along a twin's strap. Metal4
# keeps clear of the capacitor plates.
foreach key [array names bus_span] {
    lappend bus_keys([lindex [split $key ,] 2]) $key
}
set wanted {}
foreach net [lsort [array names bus_keys]] {
    if {[llength $bus_keys($net)] > 1} {lappend wanted $net}
}
# Span of each trunk and the middle of its straps
foreach net $wanted {
    set ys {}
    foreach key $bus_keys($net) {lappend ys $bus_y($key)}
    set trunk_low($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
    set trunk_high($net) [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
    set xs [lsort -real $net_xs($net)]
    set trunk_want($net) [lindex $xs [expr {[llength $xs] / 2}]]
}

# Capacitor plates to keep clear
set keepout {}
for {set r 0} {$r < $row_total} {incr r} {
    if {$row_kind($r) ne "cap"} continue
    foreach cap [lindex [lindex $rows $r] 2] item $row_cells($r) {
        set half [expr {[lindex $cap 3] / 2.0}]
        set cx [lindex $item 1]
        lappend keepout [list [expr {$cx - $half - 1.5}] [expr {$cx + $half + 1.5}] \
            [expr {$row_y($r) - $half - 1.0}] [expr {$row_y($r) + $half + 3.0}]]
    }
}
set taken {}

# Check that a trunk place is free
# A trunk that is no twin's also keeps off the straps of every twin.
proc trunk_free {x low high net {quiet 0}} {
    global taken keepout trunk_pitch straps sensitive
    foreach strap $straps {
        lassign $strap sx slow shigh snet
        if {!$quiet && abs($sx - $x) < 0.7 && $low < $shigh && $high > $slow && $snet ne $net
            && $snet in $sensitive} {return 0}
    }
    foreach t $taken {
        lassign $t tx tlow thigh tquiet
        set pitches [expr {$quiet && $tquiet ? 3 : ($quiet || $tquiet ? 6 : 1)}]
        if {abs($tx - $x) < $pitches * $trunk_pitch - 0.01 && $low < $thigh && $high > $tlow} {return 0}
    }
    foreach k $keepout {
        lassign $k x1 x2 y1 y2
        if {$x > $x1 - 0.3 && $x < $x2 + 0.3 && $low < $y2 && $high > $y1} {return 0}
    }
    return 1
}

# Twins, outputs first
set done {}
foreach pair $twins {
    lassign $pair first second
    if {$first ni $wanted || $second ni $wanted} continue
    if {$second in $left_nets} {lassign [list $second $first] first second}
    set low [expr {min($trunk_low($first), $trunk_low($second))}]
    set high [expr {max($trunk_high($first), $trunk_high($second))}]
    for {set k 3} {$k < 400} {incr k} {
        set x [expr {$k * $trunk_pitch}]
        if {[trunk_free $x $low $high $second 1] && [trunk_free [expr {-$x}] $low $high $first 1]} break
    }
    set trunk_x($first) [expr {-$x}]
    set trunk_x($second) $x
    lappend taken [list -$x $low $high 1] [list $x $low $high 1]
    set trunk_low($first) $low
    set trunk_low($second) $low
    set trunk_high($first) $high
    set trunk_high($second) $high
    lappend done $first $second
}

# Any other net takes the axis or a mirrored pair of trunks, so that it
# passes both members of every twin alike. Bias trunks keep the wide spacing
# of the twins' trunks from every other trunk.
foreach net $wanted {
    if {$net in $done} continue
    set low $trunk_low($net)
    set high $trunk_high($net)
    set start [expr {abs(round($trunk_want($net) / $trunk_pitch))}]
    set quiet [expr {$net in $bias_nets}]
    for {set step 0} {$step < 400} {incr step} {
        set k [expr {$start + ($step % 2 ? -($step + 1) / 2 : $step / 2)}]
        if {$k < 0} continue
        set x [expr {$k * $trunk_pitch}]
        if {[trunk_free $x $low $high $net $quiet] && [trunk_free [expr {-$x}] $low $high $net $quiet]} break
    }
    set trunk_x($net) $x
    lappend taken [list $x $low $high $quiet]
    if {$k > 0} {
        set trunk_mirror($net) [expr {-$x}]
        lappend taken [list -$x $low $high $quiet]
    }
}

# Draw buses, vias and trunks
foreach net [array names bus_keys] {
    foreach key $bus_keys($net) {
        set y $bus_y($key)
        lassign $bus_span($key) x1 x2
        if {[info exists trunk_x($net)]} {
            set x1 [expr {min($x1, $trunk_x($net))}]
            set x2 [expr {max($x2, $trunk_x($net))}]
            # A twin's bus mirrors its partner's
            if {[dict exists $partner $net] && [info exists trunk_x([dict get $partner $net])]} {
                set x1 [expr {min($x1, -$trunk_x([dict get $partner $net]))}]
                set x2 [expr {max($x2, -$trunk_x([dict get $partner $net]))}]
            }
            via3 $trunk_x($net) $y
            if {[info exists trunk_mirror($net)]} {
                set x1 [expr {min($x1, $trunk_mirror($net))}]
                set x2 [expr {max($x2, $trunk_mirror($net))}]
                via3 $trunk_mirror($net) $y
            }
        }
        set x2 [expr {max($x2, $x1 + 0.3)}]
        rect m3 [expr {$x1 - 0.25}] [expr {$y - $bus_half}] [expr {$x2 + 0.25}] [expr {$y + $bus_half}]
        set bus_end($net) [list [expr {$x1 - 0.25}] $y]
    }
    if {[info exists trunk_x($net)]} {
        set x $trunk_x($net)
        set ys {}
        foreach key $bus_keys($net) {lappend ys $bus_y($key)}
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
        set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.165, $low + 1.0)}]
        rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        if {[info exists trunk_mirror($net)]} {
            rect m4 [expr {-$x - 0.15}] $low [expr {-$x + 0.15}] $high
        }
    }
}

# Port labels, at the end of a bus
set ports {INP INN T4 T3 T2 T1 T0 CAL PRE_EN PRE_EN_B EN LCLK VBN VBC VBP VBU VBS VOP Q QB VDD VSS}
set port_index 0
foreach net $ports {
    lassign $bus_end($net) x y
    box values [iu $x] [iu [expr {$y - $bus_half}]] [iu [expr {$x + 0.5}]] [iu [expr {$y + $bus_half}]]
    label $net c metal3
    port make [incr port_index]
}

# Write
select top cell
puts "sense_core: writing $out_dir/sense_core.gds"
gds write $out_dir/sense_core.gds
# Also write .mag views there when SENSE_CORE_MAG is set
if {[info exists env(SENSE_CORE_MAG)]} {
    set here [pwd]
    cd $out_dir
    catch {cellname delete (UNNAMED)}
    writeall force
    cd $here
}
quit -noprompt
