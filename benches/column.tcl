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
    width_min_ps 8
    width_max_ps 40
    split_target_mv 55
}]
set vdd [dict get $context vdd]
set rows [dict get $options rows]
if {$rows < 4 || $rows > 16 || $rows != int($rows)} {
    bench::fail "--rows must be a whole number from 4 to 16"
}
cd [dict get $context dir]
bench::spiceinit $context

# checkerboard of the accessed column; load columns hold the opposite phase
proc data {row} { expr {$row % 2} }
proc load_data {row} { expr {1 - $row % 2} }

# piecewise-linear source text from a list of (time_ns value) steps
# Every step gets a 50 ps edge, and a step may not start before the last edge ends.
proc pwl {name node steps {edge 0.05}} {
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
    return "V$name ${node}_s 0 PWL([join $points { }])\nR$name ${node}_s $node 50"
}

# initial state of every cell, the load pattern in all columns
# With the supply at zero, a 0.1 V imbalance decides how each cell powers up.
proc cell_ics {level} {
    set lines {}
    for {set column 0} {$column < 16} {incr column} {
        for {set row 0} {$row < 16} {incr row} {
            set value [load_data $row]
            lappend lines ".ic v(xdut.xc$column.x$row.q)=[expr {$value * $level}] v(xdut.xc$column.x$row.qb)=[expr {(1 - $value) * $level}]"
        }
    }
    return [join $lines \n]
}

# instance of the read path with its bench supplies and reference current
proc dut_text {bandgap} {
    set ports {}
    for {set r 0} {$r < 16} {incr r} { lappend ports wl_in$r }
    lappend ports pre_b
    for {set c 0} {$c < 16} {incr c} { lappend ports sel$c }
    lappend ports we d sae trim4 trim3 trim2 trim1 trim0 cal cal_fire iref q vdd 0
    return [join [list \
        "xdut [join $ports { }] read_path" \
        "Vbench bench 0 {vdd}" \
        "Vbandgap bandgap 0 $bandgap" \
        "XRref bandgap ref_meter 0 sky130_fd_pr__res_high_po w=0.35 l=119.5" \
        "Vref_meter ref_meter 0 0" \
        "Fref bench iref Vref_meter 1" \
        "Cq q 0 5f"] \n]
}

# ---------------------------------------------------------------------------
# wordline width for a 60 mV split, before calibration
# ---------------------------------------------------------------------------

# the two reads of the width deck, row 0 at 1 ns and row 1 at 6.5 ns
set width_reads {0 1.0 1 6.5}

proc width_sources {width_ps} {
    global vdd width_reads
    set width [expr {$width_ps / 1000.0}]
    set sae {0 0}
    foreach {row start} $width_reads {
        set rise [expr {$start + 0.05}]
        set fall [expr {$rise + $width}]
        set wl($row) [format {0 0 %.4gn 0 %.4gn %g %.4gn %g %.4gn 0} $start $rise $vdd $fall $vdd [expr {$fall + 0.05}]]
        set sense [expr {$fall + 0.1}]
        lappend sae [format %.4gn $sense] 0 [format %.4gn [expr {$sense + 0.05}]] $vdd [format %.4gn [expr {$start + 3.5}]] $vdd [format %.4gn [expr {$start + 3.55}]] 0
    }
    return [list $wl(0) $wl(1) [join $sae { }]]
}

proc width_deck {} {
    global vdd context
    lassign [width_sources 50] wl0 wl1 sae
    set body [list [dut_text 1.2] "Vdd vdd 0 {vdd}"]
    set control "0 0 0.5n 0 0.55n {vdd} 5n {vdd} 5.05n 0 6n 0 6.05n {vdd} 10.5n {vdd} 10.55n 0"
    lappend body "Vpre_b pre_b_s 0 PWL($control)" "Rpre_b pre_b_s pre_b 50"
    lappend body "Vsel0 sel0_s 0 PWL($control)" "Rsel0 sel0_s sel0 50"
    lappend body "Vwl_in0 wl_in0_s 0 PWL($wl0)" "Rwl_in0 wl_in0_s wl_in0 50"
    lappend body "Vwl_in1 wl_in1_s 0 PWL($wl1)" "Rwl_in1 wl_in1_s wl_in1 50"
    lappend body "Vsae sae_s 0 PWL($sae)" "Rsae sae_s sae 50"
    for {set r 2} {$r < 16} {incr r} { lappend body "Vwl_in$r wl_in$r 0 0" }
    for {set c 1} {$c < 16} {incr c} { lappend body "Vsel$c sel$c 0 0" }
    lappend body "Vwe we 0 0" "Vd d 0 0" "Vtrim4 trim4 0 {vdd}"
    foreach b {3 2 1 0} { lappend body "Vtrim$b trim$b 0 0" }
    lappend body "Vcal cal 0 0" "Vfire cal_fire 0 0"
    lappend body [cell_ics $vdd]
    lappend body ".save v(xdut.dl) v(xdut.dlb) v(xdut.lclk) v(q)" ".option klu"
    return [bench::deck $context width.sp "Column bench, wordline width" [join $body \n]]
}

# largest split of the two reads for one width
proc width_split {spice width_ps} {
    global width_reads vdd
    lassign [width_sources $width_ps] wl0 wl1 sae
    spicepipe::run $spice "alter @vwl_in0\[pwl\] = \[ $wl0 \]"
    spicepipe::run $spice "alter @vwl_in1\[pwl\] = \[ $wl1 \]"
    spicepipe::run $spice "alter @vsae\[pwl\] = \[ $sae \]"
    spicepipe::run $spice "tran 10p 10.2n 0 0.5n"
    spicepipe::send $spice "let split = v(xdut.dl)-v(xdut.dlb)"
    set worst 0
    foreach {row start} $width_reads {
        set strobe [spicepipe::measure $spice strobe$row "when v(xdut.lclk)=[expr {$vdd / 2}] rise=1 td=${start}n"]
        set split [spicepipe::measure $spice split$row "find split at=$strobe"]
        set worst [expr {max($worst, abs($split) * 1000)}]
    }
    spicepipe::send $spice "destroy all"
    bench::say "width $width_ps ps, split [format %.1f $worst] mV"
    return $worst
}

# largest whole-picosecond width whose split stays within the target
# The split grows almost linearly with the width, so each trial interpolates,
# and a trial that barely shrinks the bracket is followed by a bisection.
proc find_width {} {
    global options
    set spice [spicepipe::start [width_deck]]
    set target [dict get $options split_target_mv]
    set low [dict get $options width_min_ps]
    set high [dict get $options width_max_ps]
    set split_low [width_split $spice $low]
    set split_high [width_split $spice $high]
    set widenings 0
    while {($split_low > $target || $split_high <= $target) && [incr widenings] <= 4} {
        if {$split_low > $target} {
            set high $low
            set split_high $split_low
            set low [expr {max(1, $low / 2)}]
            set split_low [width_split $spice $low]
        } else {
            set low $high
            set split_low $split_high
            set high [expr {$high * 2}]
            set split_high [width_split $spice $high]
        }
    }
    if {!($split_low <= $target && $split_high > $target)} {
        spicepipe::stop $spice
        error "no width between $low and $high ps gives a split of $target mV ($split_low and $split_high mV)"
    }
    set trials 0
    set bisect 0
    while {$high - $low > 1} {
        if {[incr trials] > 16} {
            spicepipe::stop $spice
            error "width search did not converge"
        }
        if {$bisect} {
            set middle [expr {($low + $high) / 2}]
        } else {
            set middle [expr {int(round($low + ($target - $split_low) * ($high - $low) / ($split_high - $split_low)))}]
            set middle [expr {min(max($middle, $low + 1), $high - 1)}]
        }
        set before [expr {$high - $low}]
        set split [width_split $spice $middle]
        if {$split <= $target} {
            set low $middle
            set split_low $split
        } else {
            set high $middle
            set split_high $split
        }
        set bisect [expr {!$bisect && ($high - $low) > $before / 2}]
    }
    spicepipe::stop $spice
    return $low
}

set width_ps [dict get $options width_ps]
if {$width_ps == 0} {
    bench::say "searching the wordline width"
    if {[catch {find_width} result]} {
        bench::fail $result
    }
    set width_ps $result
}
bench::say "wordline width $width_ps ps"
set width [expr {$width_ps / 1000.0}]

# ---------------------------------------------------------------------------
# main run: VDD ramp, load-column set-up, calibration, checkerboard
# ---------------------------------------------------------------------------

set ramp 100.0
set release [expr {$ramp + 1000.0}]
set cycle 10.0
set start_ops 1620.0

# step lists per bench signal
foreach signal {pre_b we d sae} { set steps($signal) [list 0 0] }
for {set r 0} {$r < 16} {incr r} { set steps(wl_in$r) [list 0 0] }
for {set c 0} {$c < 16} {incr c} { set steps(sel$c) [list 0 0] }
proc step {signal time value} {
    global steps
    if {[lindex $steps($signal) end] != $value} {
        lappend steps($signal) $time $value
    }
}

# access cycles after calibration
set reads {}
proc write_cycle {t column row value} {
    global vdd
    step pre_b $t $vdd
    step sel$column [expr {$t + 0.2}] $vdd
    step we [expr {$t + 0.2}] $vdd
    step d [expr {$t + 0.2}] [expr {$value * $vdd}]
    step wl_in$row [expr {$t + 0.5}] $vdd
    step wl_in$row [expr {$t + 3.5}] 0
    step we [expr {$t + 4}] 0
    step sel$column [expr {$t + 5}] 0
    step pre_b [expr {$t + 5.5}] 0
}
proc read_cycle {t column row expected kind wl_width} {
    global vdd reads
    step pre_b $t $vdd
    step sel$column [expr {$t + 0.2}] $vdd
    step wl_in$row [expr {$t + 0.5}] $vdd
    step wl_in$row [expr {$t + 0.55 + $wl_width}] 0
    set sense [expr {$t + 0.65 + $wl_width}]
    step sae $sense $vdd
    step sae [expr {$sense + 3.5}] 0

    # deselect and precharge only after the strobe, also after a long pulse
    set release [expr {max($t + 5, $sense + 3)}]
    step sel$column $release 0
    step pre_b [expr {$release + 0.5}] 0
    lappend reads [dict create start $t row $row expected $expected kind $kind sense $sense]
}

set t $start_ops
for {set r 0} {$r < $rows} {incr r} {
    write_cycle $t 0 $r [data $r]
    set t [expr {$t + $cycle}]
}
for {set r 0} {$r < $rows} {incr r} {
    read_cycle $t 0 $r [data $r] checkerboard $width
    set t [expr {$t + $cycle}]
}
set idd_window [list [expr {$start_ops + $rows * $cycle}] $t]

# write one column, then read the opposite value from another
foreach r {0 1} {
    write_cycle $t 0 $r [data $r]
    set t [expr {$t + $cycle}]
    read_cycle $t 1 $r [load_data $r] other_column $width
    set t [expr {$t + $cycle}]
}

# full-length read pulse, then an ordinary read of the same row
foreach r {2 3} {
    read_cycle $t 0 $r [data $r] full_pulse 3.0
    set t [expr {$t + $cycle}]
    read_cycle $t 0 $r [data $r] after_full_pulse $width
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

set library [bench::cosim_library]
set body [list [dut_text "PWL(0 0 ${ramp}n 1.2)"]]
lappend body "Vdd vdd_s 0 PWL(0 0 ${ramp}n {vdd})" "Rdd vdd_s vdd 0.1"
foreach signal [lsort [array names steps]] {
    lappend body [pwl $signal $signal $steps($signal)]
}

# calibration logic and its bridges
lappend body \
    "Vclk clk_a 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)" \
    "Vrst rst_a 0 PWL(0 0 ${release}n 0 [expr {$release + 0.1}]n {vdd})" \
    "Vlow low_a 0 0" \
    "Ain \[rst_a clk_a q low_a low_a low_a low_a low_a low_a\] \[rst_n clk q_d force c4 c3 c2 c1 c0\] in_bridge" \
    ".model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p" \
    "Acal \[rst_n clk q_d force c4 c3 c2 c1 c0\] \[t4 t3 t2 t1 t0 cal_d fire_d done_d\] sense_cal" \
    ".model sense_cal d_cosim simulation=\"$library\" delay=100p" \
    "Aout \[t4 t3 t2 t1 t0 cal_d fire_d done_d\] \[trim4_s trim3_s trim2_s trim1_s trim0_s cal_s fire_s done_a\] out_bridge" \
    ".model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p"
foreach {source port} {trim4_s trim4 trim3_s trim3 trim2_s trim2 trim1_s trim1 trim0_s trim0 cal_s cal fire_s cal_fire} {
    lappend body "R$port $source $port 50"
}
lappend body {*}$flip_sources [cell_ics 0.1]
set saves {v(q) v(xdut.dl) v(xdut.dlb) v(xdut.lclk) v(rst_a) v(clk_a) v(done_a) v(cal) v(cal_fire) i(vdd)}
lappend saves v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
for {set r 0} {$r < 16} {incr r} { lappend saves v(xdut.wl$r) }
for {set c 0} {$c < 16} {incr c} { lappend saves v(flips$c) }
lappend saves "@m.xdut.xsc.xpre.xl1.msky130_fd_pr__pfet_01v8_lvt\[id\]" \
    "@m.xdut.xsc.xpre.xm1.msky130_fd_pr__nfet_01v8\[vds\]" \
    "@m.xdut.xsc.xpre.xm1.msky130_fd_pr__nfet_01v8\[vdsat\]"
lappend body ".save [join $saves { }]" ".option klu"
set deck [bench::deck $context main.sp "Column bench, read path from power-up" [join $body \n]]

bench::say "main run, $rows rows, [format %.0f $stop] ns"
set started [clock milliseconds]
if {[catch {
    set spice [spicepipe::start $deck]
    spicepipe::run $spice "tran 10p ${stop}n 0 0.5n"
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
set half [expr {$vdd / 2}]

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

# calibration
set t_release [measure t_release "when v(rst_a)=$half rise=1"]
set t_edge [measure t_edge "when v(clk_a)=$half rise=1 td=$t_release"]
set t_done [measure t_done "when v(done_a)=$half rise=1"]
set cal_cycles [expr {round(($t_done - $t_edge) / 20e-9)}]
set code 0
foreach b {4 3 2 1 0} {
    set level [measure trim_level$b "find v(trim$b) at=[expr {$start_ops - 5}]n"]
    set code [expr {$code * 2 + ($level > $half)}]
}
bench::say "calibrated code $code"

# load current and pair margin at the last calibration strobe
set t_strobe [measure t_last_strobe "when v(xdut.lclk)=$half rise=15 td=$t_release"]
set load_ua [expr {1e6 * abs([measure load_id "find @m.xdut.xsc.xpre.xl1.msky130_fd_pr__pfet_01v8_lvt\[id\] at=$t_strobe"])}]
set pair_vds [measure pair_vds "find @m.xdut.xsc.xpre.xm1.msky130_fd_pr__nfet_01v8\[vds\] at=$t_strobe"]
set pair_vdsat [measure pair_vdsat "find @m.xdut.xsc.xpre.xm1.msky130_fd_pr__nfet_01v8\[vdsat\] at=$t_strobe"]

# each read: decision, split at the strobe, wordline to data
spicepipe::send $spice "let split = v(xdut.dl)-v(xdut.dlb)"
set read_errors 0
set case_errors [dict create checkerboard 0 other_column 0 full_pulse 0 after_full_pulse 0]
set split_worst 0
set t_read_worst 0
set wl_peak 0
set previous -1
set index 0
foreach read $reads {
    incr index
    set t0 [expr {[dict get $read start] * 1e-9}]
    set row [dict get $read row]
    set expected [dict get $read expected]
    set kind [dict get $read kind]
    set t_lclk [measure lclk$index "when v(xdut.lclk)=$half rise=1 td=$t0"]
    set q [measure q$index "find v(q) at=[expr {$t_lclk + 0.8e-9}]"]
    set decided [expr {$q > $half}]
    if {$decided != $expected} {
        incr read_errors
        dict incr case_errors $kind
        bench::say "read $index ($kind, row $row) gave $decided, expected $expected"
    }
    if {$kind ne "full_pulse"} {
        set split [measure split$index "find split at=$t_lclk"]
        set split_worst [expr {max($split_worst, abs($split) * 1000)}]
        bench::say "read $index ($kind, row $row) split [format %.1f [expr {$split * 1000}]] mV"
        set peak [measure peak$index "max v(xdut.wl$row) from=$t0 to=[expr {$t0 + 2e-9}]"]
        set wl_peak [expr {max($wl_peak, $peak)}]

        # wordline to data, where a correct decision changed Q
        if {$previous >= 0 && $decided == $expected && $decided != $previous} {
            set t_read [measure t_read$index "trig v(xdut.wl$row) val=$half rise=1 td=$t0 targ v(q) val=$half cross=1 td=$t0"]
            set t_read_worst [expr {max($t_read_worst, $t_read * 1e9)}]
        }
    }
    set previous $decided
}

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

set idd [measure idd_avg "avg i(vdd) from=[lindex $idd_window 0]n to=[lindex $idd_window 1]n"]
spicepipe::stop $spice

bench::say "read errors $read_errors, flipped cells $flips"
bench::figure t_read_ns $t_read_worst
bench::figure errors [expr {$read_errors + $flips}] %d
bench::figure split_mv $split_worst
bench::figure other_column_errors [dict get $case_errors other_column] %d
bench::figure full_pulse_errors [expr {[dict get $case_errors full_pulse] + [dict get $case_errors after_full_pulse]}] %d
bench::figure flipped_cells $flips %d
bench::figure cal_cycles $cal_cycles %d
bench::figure idd_ua [expr {-$idd * 1e6}]
bench::figure wl_width_ps $width_ps %d
bench::figure wl_peak_v $wl_peak
bench::figure cal_code $code %d
bench::figure load_ua $load_ua
bench::figure pair_margin_mv [expr {($pair_vds - $pair_vdsat) * 1000}]
