# Read path column bench

source [file join [file dirname [info script]] lib bench.tcl]

set context [bench::context column]

# options
# The split at the strobe also moves with the trim code and the data, which
# are not known before calibration, so the width search aims 5 mV under the
# 60 mV the read-error run must keep.
set options [bench::options $argv {
    rows 16
    width_ps 0
    width_guess_ps 13
    width_min_ps 1
    width_max_ps 200
    split_target_mv 55
    max_step_ns 5
    breakdown tt
    read_time_ns 3
}]
set vdd [dict get $context vdd]
set half [expr {$vdd / 2}]
set rows [dict get $options rows]
if {$rows < 4 || $rows > 16 || $rows != int($rows)} {
    bench::fail "--rows must be a whole number from 4 to 16"
}
# the specification's read time (t_read), at which a read's data is judged
set t_read_limit [dict get $options read_time_ns]
set max_step [dict get $options max_step_ns]
if {!($max_step >= 0.1 && $max_step <= 10)} {
    bench::fail "--max_step_ns must lie between 0.1 and 10"
}
if {[dict get $options breakdown] ni {all tt none}} {
    bench::fail "--breakdown takes all, tt or none"
}
cd [dict get $context dir]
bench::spiceinit $context

# A 100 GOhm shunt on every node, 18 pA at most. With the drawn sense core the
# main run stopped at ss_cold with "Timestep too small" at 1.61 us, as
# precharge returned after a write. With the shunt the same deck ran to
# 1.625 us in 4.4 minutes, where the run without it took more than 17. Every
# deck of this bench carries it alike.
set shunt "rshunt=1e11"

# include the levels above the listed cells, which signoff leaves out so a drawn cell's extraction shows through
set upper_files [lmap cell {column read_path} {file join $bench::root circuits $cell.spice}]
set upper_includes [lmap file $upper_files {string cat ".include " $file}]
set upper_text {}
foreach file $upper_files {
    set handle [open $file]
    append upper_text [read $handle] \n
    close $handle
}

# checkerboard of the accessed column; load columns hold the opposite phase
proc data {row} { expr {$row % 2} }
proc load_data {row} { expr {1 - $row % 2} }

# ---------------------------------------------------------------------------
# access timing, shared by every deck
# ---------------------------------------------------------------------------

# step lists of one plan, per bench signal
proc plan_clear {plan} {
    upvar #0 $plan steps
    array unset steps
    foreach signal {pre_b we d sae} { set steps($signal) [list 0 0] }
    for {set r 0} {$r < 16} {incr r} { set steps(wl_in$r) [list 0 0] }
    for {set c 0} {$c < 16} {incr c} { set steps(sel$c) [list 0 0] }
}

proc step {plan signal time value} {
    upvar #0 $plan steps
    if {[lindex $steps($signal) end] != $value} {
        lappend steps($signal) $time $value
    }
}

# piecewise-linear points from a list of (time_ns value) steps
# Every step gets a 50 ps edge, and a step may not start before the last edge ends.
proc pwl_points {name steps {edge 0.05}} {
    set points [list 0 [lindex $steps 1]]
    set last 0.0
    foreach {time value} [lrange $steps 2 end] {
        if {$time < $last - 1e-9} {
            bench::fail "pwl $name: step at $time ns starts before the edge before it ends"
        }
        set previous [lindex $points end]
        lappend points [format %.4fn $time] $previous [format %.4fn [expr {$time + $edge}]] $value
        set last [expr {$time + $edge}]
    }
    return [join $points { }]
}

# A kit buffer on the bench's own rail drives every digital input, so an input
# that fights its own receiver shows, as it would behind a standard cell.
# The wordline inputs keep 50 Ohm from the source, because the width of their
# pulse of a few tens of ps sets the split. Behind a buf_2 or a buf_8 that
# width lies where the wordline driver starts to pass the pulse, and the split
# at sf_cold ran from 0.2 to 53 mV from read to read.
set driver_cell sky130_fd_sc_hd__buf_2
proc driver {name from node} {
    global driver_cell
    if {[string match wl_in* $node]} {
        return "R$name $from $node 50"
    }
    return "Xdrive_$name $from 0 0 vdrive vdrive $node $driver_cell"
}

if {[catch {bench::kit_cell $driver_cell} driver_text]} {
    bench::fail $driver_text
}

proc pwl {name node steps} {
    return "V$name ${node}_s 0 PWL([pwl_points $name $steps])\n[driver $name ${node}_s $node]"
}

# times of one read starting at t with a wordline pulse of the given width (all ns)
# The wordline rises as EN opens the window, en_delay after the SAE source,
# whose buffer the wordline inputs do not have. SAE stays high
# for 5 ns and the column is deselected only after it falls, because at ss_cold
# the window closes about 4 ns after SAE.
set en_delay 1.0
proc read_times {t pulse} {
    global en_delay
    set sae [expr {$t + 0.3}]
    set rise [expr {$sae + $en_delay}]
    set fall [expr {$rise + 0.05 + $pulse}]

    # deselect and precharge after the window, and after a long pulse has ended
    set release [expr {max($t + 5.5, $sae + 5.05, $fall + 0.55)}]
    return [dict create pre_b $t sel [expr {$t + 0.2}] sae $sae rise $rise fall $fall \
        sae_fall [expr {$sae + 5.0}] release $release precharge [expr {$release + 0.5}]]
}

proc read_cycle {plan t column row pulse} {
    global vdd
    set times [read_times $t $pulse]
    step $plan pre_b [dict get $times pre_b] $vdd
    step $plan sel$column [dict get $times sel] $vdd
    step $plan sae [dict get $times sae] $vdd
    step $plan wl_in$row [dict get $times rise] $vdd
    step $plan wl_in$row [dict get $times fall] 0
    step $plan sae [dict get $times sae_fall] 0
    step $plan sel$column [dict get $times release] 0
    step $plan pre_b [dict get $times precharge] 0
    return $times
}

proc write_cycle {plan t column row value} {
    global vdd
    step $plan pre_b $t $vdd
    step $plan sel$column [expr {$t + 0.2}] $vdd
    step $plan we [expr {$t + 0.2}] $vdd
    step $plan d [expr {$t + 0.2}] [expr {$value * $vdd}]
    step $plan wl_in$row [expr {$t + 0.5}] $vdd
    step $plan wl_in$row [expr {$t + 3.5}] 0
    step $plan we [expr {$t + 4}] 0
    step $plan sel$column [expr {$t + 5}] 0
    step $plan pre_b [expr {$t + 5.5}] 0
}

# initial state of every cell, the load pattern
# Each .ic costs ngspice a pass over every node at each iteration of the
# operating point, so only one node of a cell is set. With the supply at zero,
# the node raised to 0.1 V decides how the cell powers up, and the other one
# settles at 0 V by itself. A powered cell is set by q alone. A .nodeset on q
# would be faster but unsafe, because gmin stepping then left half the cells
# near 0.8 V.
proc cell_ics {powered} {
    global vdd
    set lines {}
    for {set column 0} {$column < 16} {incr column} {
        for {set row 0} {$row < 16} {incr row} {
            set value [load_data $row]
            set cell xdut.xc$column.x$row
            if {$powered} {
                lappend lines ".ic v($cell.q)=[expr {$value * $vdd}]"
            } elseif {$value} {
                lappend lines ".ic v($cell.q)=0.1"
            } else {
                lappend lines ".ic v($cell.qb)=0.1"
            }
        }
    }
    return [join $lines \n]
}

# instance of the read path with its bench supplies and reference current
proc dut_ports {supplies} {
    set ports {}
    for {set r 0} {$r < 16} {incr r} { lappend ports wl_in$r }
    lappend ports pre_b
    for {set c 0} {$c < 16} {incr c} { lappend ports sel$c }
    lappend ports we d sae trim4 trim3 trim2 trim1 trim0 cal cal_rel cal_fire iref q {*}$supplies 0
    return $ports
}

proc dut_text {bandgap {cell read_path} {supplies vdd}} {
    set ports [dut_ports $supplies]
    return [join [list \
        "xdut [join $ports { }] $cell" \
        "Vbench bench 0 {vdd}" \
        "Vbandgap bandgap 0 $bandgap" \
        "XRref bandgap ref_meter 0 sky130_fd_pr__res_high_po w=0.35 l=119.5" \
        "Vref_meter ref_meter 0 0" \
        "Fref bench iref Vref_meter 1" \
        "Cq q 0 5f"] \n]
}

# simulator nets of the mux gates of one column, true and complement
proc select_nets {netlist cell supplies column} {
    set ports [dut_ports $supplies]
    return [lmap position {2 3} {bench::instance_net $netlist $cell xm$column $position xdut $ports}]
}

# select drive of one column at one instant, % of VDD
proc select_level {spice nets name time} {
    global vdd
    lassign $nets gate gate_b
    set high [spicepipe::measure $spice ${name}_sel "find v($gate) at=$time"]
    set low [spicepipe::measure $spice ${name}_sel_b "find v($gate_b) at=$time"]
    return [bench::gate_drive $high $low $vdd]
}

if {[catch {select_nets $upper_text read_path vdd 0} select_width]} {
    bench::fail $select_width
}

# ---------------------------------------------------------------------------
# window timing and wordline width for a 60 mV split, before calibration
# ---------------------------------------------------------------------------

# The width trials share one transient, which pauses after each of them,
# because the operating point with every cell set takes far longer than a
# trial. Reads come every 8 ns, and trial k reads row 0 at read 2k-2 and
# row 1 at read 2k-1. Only the width of the wordline pulses changes between
# trials: ngspice schedules the edges of a PULSE source one after the other,
# so a pulse whose delay or period changed during a pause would be stepped over.
set width_spacing 8.0
set width_trials 12
proc width_read {n} {
    global width_spacing
    return [expr {0.5 + $n * $width_spacing}]
}

# PULSE source values for a level held from start to end (ns), edges as in pwl
proc pulse_values {start end period} {
    global vdd
    return [format {0 %g %.4fn 50p 50p %.4fn %gn} $vdd $start [expr {$end - $start - 0.05}] $period]
}

proc width_deck {} {
    global vdd context width_spacing width_trials shunt driver_text select_width
    set times [read_times [width_read 0] 0]
    set body [list $driver_text [dut_text 1.2] "Vdd vdd 0 {vdd}" "Vdrive vdrive 0 {vdd}"]
    foreach {signal from to} {pre_b pre_b precharge sel0 sel release sae sae sae_fall} {
        lappend body "V$signal ${signal}_s 0 PULSE([pulse_values [dict get $times $from] [dict get $times $to] $width_spacing])" \
            [driver $signal ${signal}_s $signal]
    }
    set idle [format %.4fn [width_read [expr {2 * $width_trials + 2}]]]
    foreach signal {wl_in0 wl_in1} {
        lappend body "V$signal ${signal}_s 0 PULSE(0 $vdd $idle 50p 50p 50p 1u)" [driver $signal ${signal}_s $signal]
    }

    # held inputs, each behind its own buffer
    lappend body "Vheld_low held_low 0 0" "Vheld_high held_high 0 {vdd}"
    set held [list we low d low trim4 high cal low cal_rel low cal_fire low]
    for {set r 2} {$r < 16} {incr r} { lappend held wl_in$r low }
    for {set c 1} {$c < 16} {incr c} { lappend held sel$c low }
    foreach b {3 2 1 0} { lappend held trim$b low }
    foreach {signal level} $held { lappend body [driver $signal held_$level $signal] }

    lappend body [cell_ics 1]

    # Limit the truncation error as in the main run, where ngspice lowers trtol
    # to 1 for the XSPICE instances. With the default of 7 this deck put the
    # strobe 0.2 ns early and the split 8 mV high.
    lappend body ".save v(xdut.dl) v(xdut.dlb) v(xdut.en) v(xdut.lclk) v(sae) v(sae_s) v(q) [join [lmap net $select_width {string cat v( $net )}] { }]" \
        ".option klu trtol=1 $shunt"
    global upper_includes
    return [bench::deck $context width.sp "Column bench, window timing and wordline width" [join [concat $upper_includes $body] \n]]
}

# wordline pulses of every trial, by the shared read timing
proc width_pulses {spice pulse} {
    global width_spacing
    foreach {row n} {0 0 1 1} {
        set times [read_times [width_read $n] $pulse]
        spicepipe::run $spice "alter @vwl_in$row\[pulse\] = \[ [pulse_values [dict get $times rise] [dict get $times fall] [expr {2 * $width_spacing}]] \]"
    }
}

# SAE to EN and EN to LCLK, and how fast the split grows with the wordline held on
# The window timing comes from a read without a wordline pulse, since a large
# split pulls on VBN and opens the window earlier. The second read holds its
# wordline on from before EN to past the strobe, so its split grows at the
# full cell current. The trials then start again from the operating point.
proc window_timing {spice} {
    global en_delay half max_step
    set en_delay 0.5
    set times [read_times [width_read 1] 2.5]
    spicepipe::run $spice "alter @vwl_in0\[pulse\] = \[ [pulse_values [dict get $times rise] [dict get $times fall] 1000] \]"
    spicepipe::run $spice "tran 10p [expr {[width_read 1] + 4.0}]n 0 [expr {min($max_step, 0.5)}]n"
    spicepipe::send $spice "let split = v(xdut.dl)-v(xdut.dlb)"
    set start [width_read 0]
    set t_sae [spicepipe::measure $spice t_sae "when v(sae)=$half rise=1 td=${start}n"]
    set t_source [spicepipe::measure $spice t_source "when v(sae_s)=$half rise=1 td=${start}n"]
    set t_en [spicepipe::measure $spice t_en "when v(xdut.en)=$half rise=1 td=${start}n"]
    set t_lclk [spicepipe::measure $spice t_lclk "when v(xdut.lclk)=$half rise=1 td=${start}n"]
    global select_width select_worst
    set select_worst [select_level $spice $select_width timing $t_lclk]
    bench::say "column 0 selected at [format %.1f $select_worst] % of VDD at the strobe"
    set start [width_read 1]
    set t_open [spicepipe::measure $spice t_open "when v(xdut.en)=$half rise=1 td=${start}n"]
    set early [spicepipe::measure $spice split_early "find split at=[expr {$t_open + 0.2e-9}]"]
    set late [spicepipe::measure $spice split_late "find split at=[expr {$t_open + 0.6e-9}]"]
    spicepipe::send $spice "destroy all"
    set rate [expr {(abs($late) - abs($early)) * 1e3 / 400.0}]
    if {!($rate > 0)} {
        error "the split does not grow with the wordline on ([format %.1f [expr {$early * 1e3}]] mV, then [format %.1f [expr {$late * 1e3}]] mV)"
    }
    return [dict create en_delay [expr {round(($t_en - $t_sae) * 1e12) / 1000.0}] \
        plan_delay [expr {round(($t_en - $t_source) * 1e12) / 1000.0}] \
        strobe_delay [expr {($t_lclk - $t_en) * 1e9}] rate $rate]
}

# largest split of the two reads of the next trial, for one width
# The first trial starts the transient, and each later one resumes it.
set width_trial 0
proc width_split {spice strobe_delay width_ps} {
    global width_trial width_trials en_delay half max_step
    incr width_trial
    width_pulses $spice [expr {$width_ps / 1000.0}]
    set reads [list 0 [expr {2 * $width_trial - 2}] 1 [expr {2 * $width_trial - 1}]]
    set until [expr {[width_read [lindex $reads end]] + 0.3 + $en_delay + $strobe_delay + 0.3}]
    spicepipe::send $spice "delete all"
    spicepipe::send $spice "stop when time > ${until}n"
    if {$width_trial == 1} {
        spicepipe::run $spice "tran 10p [width_read [expr {2 * $width_trials}]]n 0 [expr {min($max_step, 0.5)}]n"
    } else {
        spicepipe::run $spice resume
    }

    # A vector made by let keeps its length, so the split is made again.
    spicepipe::send $spice "let split = v(xdut.dl)-v(xdut.dlb)"
    set worst 0
    foreach {row n} $reads {
        set start [width_read $n]
        set strobe [spicepipe::measure $spice strobe$n "when v(xdut.lclk)=$half rise=1 td=${start}n"]
        set split [spicepipe::measure $spice split$n "find split at=$strobe"]
        set worst [expr {max($worst, abs($split) * 1000)}]
    }
    bench::say "width $width_ps ps, split [format %.1f $worst] mV"
    return $worst
}

# Pulses of a few ps hardly reach the wordline, so the search starts from
# about the width at tt and takes the growth rate with the wordline held on
# as the slope of its first step.
proc find_width {spice timing} {
    global options width_trials
    set target [dict get $options split_target_mv]
    set rate [dict get $timing rate]
    bench::say "split grows [format %.2f $rate] mV/ps with the wordline on"
    set result [bench::largest_within [list width_split $spice [dict get $timing strobe_delay]] $target \
        [dict get $options width_guess_ps] $rate [dict get $options width_min_ps] [dict get $options width_max_ps] $width_trials]
    bench::say "width search took [dict get $result trials] trials"
    return [dict get $result x]
}

set started [clock milliseconds]
if {[catch {
    set spice [spicepipe::start [width_deck]]
    set timing [window_timing $spice]
    set en_delay [dict get $timing plan_delay]
    bench::say "SAE to EN [format %.3f [dict get $timing en_delay]] ns ([format %.3f $en_delay] ns from its source), EN to LCLK [format %.3f [dict get $timing strobe_delay]] ns"
    set width_ps [dict get $options width_ps]
    if {$width_ps == 0} {
        bench::say "searching the wordline width"
        set width_ps [find_width $spice $timing]
    }
    spicepipe::stop $spice
} result]} {
    if {[info exists select_worst]} {
        bench::figure select_level_pct $select_worst
    }
    bench::fail $result
}
bench::say "wordline width $width_ps ps, found in [expr {([clock milliseconds] - $started) / 1000}] s"
set width [expr {$width_ps / 1000.0}]

# ---------------------------------------------------------------------------
# main run: VDD ramp, load-column set-up, calibration, checkerboard
# ---------------------------------------------------------------------------

set ramp 100.0
set release [expr {$ramp + 1000.0}]
set period 20.0
set cycle 10.0
set write_period 8.0

# The clock runs only around calibration, whose search takes 23 cycles, and the
# first access waits for a budget of 24 cycles after the first clock edge.
set first_edge [expr {$release + 10.0}]
set start_ops [expr {$first_edge + 24 * $period}]
set clock_start [expr {$first_edge - 2 * $period}]
set clock_count [expr {int(($start_ops - $clock_start) / $period) + 1}]

# checkerboard writes and reads of column 0 from t, returning the read window
# The last write keeps the read cycle, so every read sees the same history.
proc checkerboard {plan t} {
    global rows cycle write_period width
    for {set r 0} {$r < $rows} {incr r} {
        write_cycle $plan $t 0 $r [data $r]
        set t [expr {$t + ($r < $rows - 1 ? $write_period : $cycle)}]
    }
    set first $t
    for {set r 0} {$r < $rows} {incr r} {
        read_cycle $plan $t 0 $r $width
        set t [expr {$t + $cycle}]
    }
    return [list $first $t]
}

proc read_access {t column row expected kind pulse} {
    global reads
    read_cycle main_steps $t $column $row $pulse
    lappend reads [dict create start $t column $column row $row expected $expected kind $kind]
}

# access cycles after calibration
plan_clear main_steps
set idd_window [checkerboard main_steps $start_ops]
set reads {}
for {set r 0} {$r < $rows} {incr r} {
    lappend reads [dict create start [expr {[lindex $idd_window 0] + $r * $cycle}] column 0 row $r expected [data $r] kind checkerboard]
}
set t [lindex $idd_window 1]

# write one column, then read the opposite value from another
foreach r {0 1} {
    write_cycle main_steps $t 0 $r [data $r]
    set t [expr {$t + $cycle}]
    read_access $t 1 $r [load_data $r] other_column $width
    set t [expr {$t + $cycle}]
}

# full-length read pulse, then an ordinary read of the same row
foreach r {2 3} {
    read_access $t 0 $r [data $r] full_pulse 3.0
    set t [expr {$t + $cycle}]
    read_access $t 0 $r [data $r] after_full_pulse $width
    set t [expr {$t + $cycle}]
}
set stop [expr {$t + 5}]

# expected state of every cell at the end
set flip_sources {}
for {set c 0} {$c < 16} {incr c} {
    set terms {}
    for {set r 0} {$r < 16} {incr r} {
        set value [expr {$c == 0 && $r < $rows ? [data $r] : [load_data $r]}]
        if {$value} {
            lappend terms "u({vdd/2}-v(xdut.xc$c.x$r.q))"
        } else {
            lappend terms "u(v(xdut.xc$c.x$r.q)-{vdd/2})"
        }
    }
    lappend flip_sources "Bflips$c flips$c 0 V=[join $terms +]"
}

# elements of each group, by instance path in read_path
set groups [dict create drivers {} precharge {xcs} sense {xsc} timer {xtimer} bias {xbias} rest {xwr}]
for {set r 0} {$r < 16} {incr r} { dict lappend groups drivers xwl$r }
dict lappend groups drivers xdpre xdwe xdd xdcal xdrel xdfire
foreach b {4 3 2 1 0} { dict lappend groups drivers xdt$b }
for {set c 0} {$c < 16} {incr c} {
    dict lappend groups drivers xdsel$c
    dict lappend groups precharge xc$c.xpre
    dict lappend groups rest xm$c
    for {set r 0} {$r < 16} {incr r} { dict lappend groups rest xc$c.x$r }
}
set handle [open [dict get $context netlist]]
set cell_text [read $handle]
close $handle
if {[catch {bench::metered_netlist "$cell_text\n$upper_text" read_path VDD $groups} metered]} {
    bench::fail $metered
}

# Run the copy in which each block group has its own supply, so the main run
# also gives the supply breakdown. A separate breakdown run from an operating
# point took 329 s at tt, longer than a third of the main run.
set library [bench::cosim_library]
upvar #0 main_steps steps
set supplies [lmap group [dict keys $groups] {string cat vdd_$group}]
set body [list $driver_text [dict get $metered text] [dut_text "PWL(0 0 ${ramp}n 1.2)" [dict get $metered name] $supplies]]
lappend body "Vdd vdd_s 0 PWL(0 0 ${ramp}n {vdd})" "Rdd vdd_s vdd 0.1" "Vdrive vdrive 0 PWL(0 0 ${ramp}n {vdd})"
set select_main {}
foreach column {0 1} {
    if {[catch {select_nets [dict get $metered text] [dict get $metered name] $supplies $column} nets]} {
        bench::fail $nets
    }
    lappend select_main $nets
}

# pace the power-up at 1 ns
# The cells come out of the ramp barely apart, and the precharge then lifts
# the bitlines by about 1 V in 10 ns. With the main run's 5 ns steps every
# cell flipped there at sf_cold, where steps of 1 ns keep them all. The
# source's breakpoints hold the steps to 1 ns until 100 ns after the ramp.
set pace {}
for {set t 0} {$t <= $ramp + 100} {incr t} {
    lappend pace ${t}n [expr {($t % 2) * 1e-3}]
}
lappend body "Vpace pace 0 PWL([join $pace { }])" "Rpace pace 0 1e6"
foreach group [dict keys $groups] {
    lappend body "Vmeter_$group vdd vdd_$group 0"
}

# Column 0 stays selected with PRE_B high from reset release until done, so
# every decision sees the line capacitance of a read. The window adds to the
# planned level, which stays low until the first write, and it is a product of
# two ramps because a clamped or max() expression stalls the Newton iterations.
lappend body "Bcal_window cal_window 0 V=v(rst_a)*($vdd-v(done_a))/$vdd"
foreach signal [lsort [array names steps]] {
    if {$signal in {sel0 pre_b}} {
        lappend body "V$signal ${signal}_plan 0 PWL([pwl_points $signal $steps($signal)])" \
            "B$signal ${signal}_s 0 V=v(${signal}_plan)+v(cal_window)" [driver $signal ${signal}_s $signal]
    } else {
        lappend body [pwl $signal $signal $steps($signal)]
    }
}

# calibration logic and its bridges
# The logic sees Q only from reset release on, and unity buffers carry its
# outputs to the kit buffers. Q crossing the bridge threshold during the
# supply ramp, and the bridge outputs loaded by the ramping drivers, each
# took the ramp to about 25 Newton iterations a step.
lappend body \
    "Vclk clk_a 0 PULSE(0 {vdd} ${clock_start}n 100p 100p 9.9n ${period}n $clock_count)" \
    "Vrst rst_a 0 PWL(0 0 ${release}n 0 [expr {$release + 0.1}]n {vdd})" \
    "Vlow low_a 0 0" \
    "Bq_seen q_seen 0 V=v(q)*v(rst_a)/$vdd" \
    "Ain \[rst_a clk_a q_seen low_a low_a low_a low_a low_a low_a\] \[rst_n clk q_d force c4 c3 c2 c1 c0\] in_bridge" \
    ".model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p" \
    "Acal \[rst_n clk q_d force c4 c3 c2 c1 c0\] \[t4 t3 t2 t1 t0 cal_d rel_d fire_d done_d\] sense_cal" \
    ".model sense_cal d_cosim simulation=\"$library\" delay=100p" \
    "Aout \[t4 t3 t2 t1 t0 cal_d rel_d fire_d done_d\] \[trim4_s trim3_s trim2_s trim1_s trim0_s cal_s rel_s fire_s done_a\] out_bridge" \
    ".model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p"
foreach {source port} {trim4_s trim4 trim3_s trim3 trim2_s trim2 trim1_s trim1 trim0_s trim0 cal_s cal rel_s cal_rel fire_s cal_fire} {
    lappend body "E$port ${port}_e 0 $source 0 1" [driver $port ${port}_e $port]
}
lappend body {*}$flip_sources [cell_ics 0]
set saves {v(q) v(sae) v(xdut.dl) v(xdut.dlb) v(xdut.en) v(xdut.lclk) v(rst_a) v(clk_a) v(done_a) i(vdd)}
lappend saves v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
for {set r 0} {$r < $rows} {incr r} { lappend saves v(xdut.wl$r) }
for {set c 0} {$c < 16} {incr c} { lappend saves v(flips$c) }
foreach group [dict keys $groups] { lappend saves i(vmeter_$group) }
foreach net [concat {*}$select_main] { lappend saves v($net) }
set schematic [bench::schematic_text {sense_core preamp trimdac latch}]
set load_vectors [bench::device_vectors $cell_text $schematic sense_core xdut.xsc xpre.xl1 id]
set pair_vds [bench::device_vectors $cell_text $schematic sense_core xdut.xsc xpre.xmp1 vds]
set pair_vdsat [bench::device_vectors $cell_text $schematic sense_core xdut.xsc xpre.xmp1 vdsat]
foreach pair [dict get $load_vectors vectors] { lappend saves [lindex $pair 0] }
lappend saves [lindex [dict get $pair_vds vectors] 0 0] [lindex [dict get $pair_vdsat vectors] 0 0]
lappend body ".save [join $saves { }]" ".option klu $shunt"
set deck [bench::deck $context main.sp "Column bench, read path from power-up" [join [concat $upper_includes $body] \n]]

bench::say "main run, $rows rows, [format %.0f $stop] ns"
set started [clock milliseconds]
if {[catch {
    set spice [spicepipe::start $deck]
    spicepipe::run $spice "tran 10p ${stop}n 0 ${max_step}n"
} result]} {
    bench::fail "main run failed: $result"
}
bench::say "main run took [expr {([clock milliseconds] - $started) / 1000}] s"

# ---------------------------------------------------------------------------
# measurements
# ---------------------------------------------------------------------------

proc measure {name spec} {
    global spice
    if {[catch {spicepipe::measure $spice $name $spec} value]} {
        bench::fail $value
    }
    return $value
}

# power-up state: column 0 still holds the load pattern, so all its rows differ
set t_setup [expr {($ramp + 200) * 1e-9}]
for {set c 0} {$c < 16} {incr c} {
    set count [expr {round([measure setup_col$c "find v(flips$c) at=$t_setup"])}]
    set expected [expr {$c == 0 ? $rows : 0}]
    if {$count != $expected} {
        bench::fail "column $c powered up with $count cells off the set-up pattern (expected $expected)"
    }
}
bench::say "all cells powered up in the set-up pattern"

# calibration, which must end before the first write
set t_release [measure t_release "when v(rst_a)=$half rise=1"]
set t_edge [measure t_edge "when v(clk_a)=$half rise=1 td=$t_release"]
set t_done [measure t_done "when v(done_a)=$half rise=1"]
set cal_cycles [expr {round(($t_done - $t_edge) / ($period * 1e-9))}]
if {$t_done > ($start_ops - 5) * 1e-9} {
    bench::fail "calibration ended at [format %.1f [expr {$t_done * 1e9}]] ns, too late for the first write at $start_ops ns"
}
set code 0
foreach b {4 3 2 1 0} {
    set level [measure trim_level$b "find v(trim$b) at=[expr {$start_ops - 1}]n"]
    set code [expr {$code * 2 + ($level > $half)}]
}
bench::say "calibrated code $code after $cal_cycles cycles"

# load current and pair margin at the last calibration strobe
set t_strobe [measure t_last_strobe "when v(xdut.lclk)=$half rise=15 td=$t_release"]
set index 0
set load_ids [lmap pair [dict get $load_vectors vectors] {measure load_id[incr index] "find [lindex $pair 0] at=$t_strobe"}]
set load_ua [expr {1e6 * abs([bench::combine $load_vectors $load_ids])}]
set pair_vds [bench::combine $pair_vds [list [measure pair_vds "find [lindex [dict get $pair_vds vectors] 0 0] at=$t_strobe"]]]
set pair_vdsat [bench::combine $pair_vdsat [list [measure pair_vdsat "find [lindex [dict get $pair_vdsat vectors] 0 0] at=$t_strobe"]]]
if {[catch {select_level $spice [lindex $select_main 0] calibration $t_strobe} level]} {
    bench::fail $level
}
bench::say "column 0 selected at [format %.1f $level] % of VDD at the last calibration strobe"
set select_worst [expr {min($select_worst, $level)}]

# each read: decision, split at the strobe, wordline to data
spicepipe::send $spice "let split = v(xdut.dl)-v(xdut.dlb)"
set read_errors 0
set case_errors [dict create checkerboard 0 other_column 0 full_pulse 0 after_full_pulse 0]
set split_worst 0
set t_read_worst 0
set wl_peak 0
set lag_least Inf
set en_range {}
set previous -1
set index 0
foreach read $reads {
    incr index
    set t0 [expr {[dict get $read start] * 1e-9}]
    set row [dict get $read row]
    set expected [dict get $read expected]
    set kind [dict get $read kind]
    set t_lclk [measure lclk$index "when v(xdut.lclk)=$half rise=1 td=$t0"]
    if {[catch {select_level $spice [lindex $select_main [dict get $read column]] read$index $t_lclk} level]} {
        bench::fail $level
    }
    set select_worst [expr {min($select_worst, $level)}]
    # Q is read at the specification's read time after the wordline rises,
    # when the data must be valid. It was read 0.8 ns after LCLK, which the
    # drawn core's latch and SR stage (0.70 to 0.75 ns at ss_cold) left too
    # little margin for; t_read judges the time itself.
    set t_wl [measure wl$index "when v(xdut.wl$row)=$half rise=1 td=$t0"]
    set q [measure q$index "find v(q) at=[expr {$t_wl + $t_read_limit * 1e-9}]"]
    set decided [expr {$q > $half}]
    if {$decided != $expected} {
        incr read_errors
        dict incr case_errors $kind
        bench::say "read $index ($kind, row $row) gave $decided, expected $expected"
    }

    # window opening against the wordline
    set t_sae [measure sae$index "when v(sae)=$half rise=1 td=$t0"]
    set t_en [measure en$index "when v(xdut.en)=$half rise=1 td=$t0"]
    set lag_least [expr {min($lag_least, ($t_wl - $t_en) * 1e12)}]
    lappend en_range [expr {($t_en - $t_sae) * 1e9}]

    if {$kind ne "full_pulse"} {
        set split [measure split$index "find split at=$t_lclk"]
        set split_worst [expr {max($split_worst, abs($split) * 1000)}]
        set q_before [measure q_before$index "find v(q) at=[expr {$t_lclk - 0.05e-9}]"]
        bench::say "read $index ($kind, row $row) split [format %.1f [expr {$split * 1000}]] mV, Q [format %.2f $q_before] V at the strobe and [format %.2f $q] V after"
        set peak [measure peak$index "max v(xdut.wl$row) from=$t0 to=[expr {$t0 + 3e-9}]"]
        set wl_peak [expr {max($wl_peak, $peak)}]

        # wordline to data, where a correct decision changed Q
        if {$previous >= 0 && $decided == $expected && $decided != $previous} {
            set t_read [measure t_read$index "trig v(xdut.wl$row) val=$half rise=1 td=$t0 targ v(q) val=$half cross=1 td=$t0"]
            set t_read_worst [expr {max($t_read_worst, $t_read * 1e9)}]
            bench::say "read $index wordline to data [format %.3f [expr {$t_read * 1e9}]] ns, wordline [format %.0f [expr {($t_wl - $t_en) * 1e12}]] ps after EN"
        }
    }
    set previous $decided
}
bench::say "SAE to EN in the reads [format %.3f [tcl::mathfunc::min {*}$en_range]] to [format %.3f [tcl::mathfunc::max {*}$en_range]] ns, wordline at least [format %.0f $lag_least] ps after EN"

# cells whose state changed without being written
set flips 0
for {set c 0} {$c < 16} {incr c} {
    set count [measure flips_col$c "find v(flips$c) at=[expr {$stop - 1}]n"]
    set count [expr {round($count)}]
    if {$count > 0} {
        bench::say "column $c holds $count cells in the wrong state"
    }
    incr flips $count
}

set idd [expr {-1e6 * [measure idd_avg "avg i(vdd) from=[lindex $idd_window 0]n to=[lindex $idd_window 1]n"]}]

# sample the second checkerboard read for the datasheet's waveform plot
if {[dict get $context base] eq "tt"} {
    set read [lindex $reads 1]
    set t0 [expr {[dict get $read start] * 1e-9}]
    set signals [list wl v(xdut.wl[dict get $read row]) sae v(sae) en v(xdut.en) dl v(xdut.dl) \
        dlb v(xdut.dlb) lclk v(xdut.lclk) q v(q)]
    set handle [open [file join [dict get $context dir] read_wave.csv] w]
    puts $handle "time_ns,[join [dict keys $signals] ,]"
    for {set point 0} {$point <= 250} {incr point} {
        set t [expr {$t0 + $point * 20e-12}]
        set values [list [format %.3f [expr {$t * 1e9}]]]
        foreach {key vector} $signals {
            lappend values [format %.4f [measure wave_$key "find $vector at=$t"]]
        }
        puts $handle [join $values ,]
    }
    close $handle
    bench::say "wrote read_wave.csv, read 2 from [format %.2f [expr {$t0 * 1e9}]] ns"
}

# supply current by block group, over the checkerboard reads
set breakdown [dict get $options breakdown]
set shares {}
if {$breakdown eq "all" || ($breakdown eq "tt" && [dict get $context base] eq "tt")} {
    set sum 0.0
    foreach group [dict keys $groups] {
        set current [expr {1e6 * [measure idd_$group "avg i(vmeter_$group) from=[lindex $idd_window 0]n to=[lindex $idd_window 1]n"]}]
        dict set shares $group $current
        set sum [expr {$sum + $current}]
    }
    bench::say "groups add up to [format %.2f $sum] uA, idd_ua [format %.2f $idd] uA"

    # Every element on VDD belongs to one group, so the groups must add up to idd_ua.
    if {abs($sum - $idd) > 0.01 * abs($idd)} {
        bench::fail "the groups add up to [format %.2f $sum] uA, not within 1 % of idd_ua [format %.2f $idd] uA"
    }
}
spicepipe::stop $spice

bench::say "read errors $read_errors, flipped cells $flips, column selected at [format %.1f $select_worst] % of VDD or more at the strobes"
bench::figure select_level_pct $select_worst
bench::figure t_read_ns $t_read_worst
bench::figure errors [expr {$read_errors + $flips}] %d
bench::figure split_mv $split_worst
bench::figure other_column_errors [dict get $case_errors other_column] %d
bench::figure full_pulse_errors [expr {[dict get $case_errors full_pulse] + [dict get $case_errors after_full_pulse]}] %d
bench::figure flipped_cells $flips %d
bench::figure cal_cycles $cal_cycles %d
bench::figure idd_ua $idd
bench::figure wl_width_ps $width_ps %d
bench::figure wl_peak_v $wl_peak
bench::figure cal_code $code %d
bench::figure load_ua $load_ua
bench::figure pair_margin_mv [expr {($pair_vds - $pair_vdsat) * 1000}]
bench::figure en_delay_ns [dict get $timing en_delay]
bench::figure strobe_delay_ns [dict get $timing strobe_delay]

dict for {group current} $shares {
    bench::figure idd_${group}_ua $current
}
