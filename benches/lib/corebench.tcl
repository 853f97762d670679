# Sense core bench

source [file join [file dirname [info script]] bench.tcl]

namespace eval corebench {
    variable period 5e-9
    variable ramp 100e-9
    variable release_delay 1e-6
    variable line_cap 50e-15
    variable couple_cap 50e-15

    # per-process state
    variable chan {}
    variable context {}
    variable timing {}
    variable condition {release 0 phase {} common 0.0}
    variable trials {}
    variable trial_count 0
    variable trial_limit 400
    variable last_condition {}
    # The strobe follows the bias current, which mismatch moves by up to about
    # 40% at ss_cold. The latch gets at least this long before the request falls.
    variable latch_time 2.5e-9
    variable window_extra 0.0
    variable window_extra_limit 8e-9
    variable trial_step 50e-12
    variable forced {}
    variable holding 0
    variable destroyed 0
    variable thresholds {}
    variable last_threshold {}
}

# sense cycle times for a given precharge release
# The request stays high 5 ns, or longer once a trial has not decided before
# the request fell.
proc corebench::timeline {release} {
    variable window_extra
    dict set timing release $release
    dict set timing sae [expr {$release + 0.6e-9}]
    dict set timing sae_off [expr {$release + 5.6e-9 + $window_extra}]
    dict set timing stop [expr {$release + 6.6e-9 + $window_extra}]
    return $timing
}

# deck of the sense core with timer, bias, calsw, drivers and logic
proc corebench::deck_body {context library saves latch_nodes {extra {}}} {
    variable line_cap
    variable couple_cap
    set vdd [dict get $context vdd]
    set half [expr {$vdd / 2.0}]

    append body "* Calibration logic\n"
    append body ".model sense_cal d_cosim simulation=\"$library\" delay=100p\n"
    append body ".model in_bridge adc_bridge in_low=$half in_high=$half rise_delay=100p fall_delay=100p\n"
    append body ".model out_bridge dac_bridge out_low=0 out_high=$vdd out_undef=$half t_rise=100p t_fall=100p\n"
    append body "Ain \[rst_a clk_a q force_a c4_a c3_a c2_a c1_a c0_a\] \[rst_n clk q_d force c4 c3 c2 c1 c0\] in_bridge\n"
    append body "Acal \[rst_n clk q_d force c4 c3 c2 c1 c0\] \[t4 t3 t2 t1 t0 cal cal_rel cal_fire done\] sense_cal\n"
    append body "Aout \[t4 t3 t2 t1 t0 cal cal_rel cal_fire done\] \[t4_a t3_a t2_a t1_a t0_a cal_a rel_a fire_a done_a\] out_bridge\n\n"

    append body "* Bench hold of the logic outputs for the trials\n"
    append body "* A held code stands at the trim drivers from the operating point on, so a\n"
    append body "* trial starts on a settled DAC. d_cosim keeps its state between transients\n"
    append body "* but sends no event for an output that does not change, so its bridged\n"
    append body "* outputs can start a rerun at 0 whatever the logic holds.\n"
    append body "Vhold hold 0 DC 0\n"
    foreach bit {4 3 2 1 0} {
        append body "Vcode$bit code$bit 0 DC 0\n"
        append body "Bmux$bit t${bit}_m 0 V=v(t${bit}_a)*(1-v(hold))+v(code$bit)*v(hold)\n"
    }
    foreach net {cal rel fire} {
        append body "Bmux$net ${net}_m 0 V=v(${net}_a)*(1-v(hold))\n"
    }
    append body "\n"

    append body "* Logic sources, reset and clock changed between runs by alter\n"
    append body "Vrst rst_s 0 PWL(0 0 1 0)\nRrst rst_s rst_a 50\n"
    append body "Vclk clk_s 0 PULSE(0 $vdd 1 100p 100p 9.9n 20n)\nRclk clk_s clk_a 50\n"
    append body "Vforce force_s 0 DC 0\nRforce force_s force_a 50\n"
    foreach bit {4 3 2 1 0} {
        append body "Vc$bit c${bit}_s 0 DC 0\nRc$bit c${bit}_s c${bit}_a 50\n"
    }

    append body "\n* Supply, with a series ripple source\n"
    append body "Vsupply supply 0 PWL(0 $vdd 1 $vdd)\n"
    append body "Vripple vdd supply PWL(0 0 1 0)\n\n"

    append body "* Reference current from its own bench supply\n"
    append body "Vbench bench 0 $vdd\n"
    append body "Vreference reference 0 PWL(0 1.2 1 1.2)\n"
    append body "XRreference reference reference_meter 0 sky130_fd_pr__res_high_po w=0.35 l=119.5\n"
    append body "Vreference_meter reference_meter 0 0\n"
    append body "Freference bench iref Vreference_meter 1\n\n"

    append body "* Control drivers, one per logic output\n"
    foreach bit {4 3 2 1 0} {
        append body "Xdrv$bit t${bit}_m trim$bit trim${bit}_b vdd 0 ctldrv\n"
    }
    append body "Xdrvcal cal_m cal_d cal_d_b vdd 0 ctldrv\n"
    append body "Xdrvrel rel_m rel_d rel_d_b vdd 0 ctldrv\n"
    append body "Xdrvfire fire_m fire_d fire_d_b vdd 0 ctldrv\n\n"

    append body "* Sense cycle sources\n"
    append body "Vpre pre_s 0 PWL(0 0 1 0)\nRpre pre_s pre_b 50\n"
    append body "Vsae sae_s 0 PWL(0 0 1 0)\nRsae sae_s sae 50\n\n"

    append body "* Input drive\n"
    append body "* The drive steps into the lines as calsw releases them, as the wordline does\n"
    append body "* in a read, half a pre-window phase before EN. The\n"
    append body "* trip variable is V(DL)-V(DLB) measured at the LCLK rising edge.\n"
    append body "Vsetp setp 0 DC 0\nVsetn setn 0 DC 0\n"
    append body "Bdrivep drivep_s 0 V=v(setp)*0.5*(1+tanh(20*(v(xcalsw.on_b)-$half)))\nRdrivep drivep_s drivep 50\n"
    append body "Bdriven driven_s 0 V=v(setn)*0.5*(1+tanh(20*(v(xcalsw.on_b)-$half)))\nRdriven driven_s driven 50\n"
    append body "Ccouplep drivep dl [format %g $couple_cap]\n"
    append body "Ccouplen driven dlb [format %g $couple_cap]\n"
    append body "Cdl dl 0 [format %g $line_cap] \$ bitline and data line estimate\n"
    append body "Cdlb dlb 0 [format %g $line_cap] \$ bitline and data line estimate\n\n"

    append body "* Blocks\n"
    append body "Xbias iref vbn vbc vbp vbu vbs vop vdd 0 bias\n"
    append body "Xtimer sae fire_d pre_en pre_en_b en lclk vbn vdd 0 sense_timer\n"
    append body "Xcalsw cal_d rel_d pre_en pre_en_b pre_b dl dlb vdd 0 calsw\n"
    append body "Xcore dl dlb trim4 trim3 trim2 trim1 trim0 cal_d pre_en pre_en_b en lclk vbn vbc vbp vbu vbs vop q qb vdd 0 sense_core\n\n"

    append body "* Window hold for the settled operating point\n"
    append body "* The resistors drop to 1 Ohm only for the settled point and the time constant,\n"
    append body "* where they hold the timer's outputs and the lines over their own drivers.\n"
    foreach {net level} [list pre_en $vdd pre_en_b 0 en $vdd lclk 0 dl $vdd dlb $vdd] {
        append body "Vheld_$net held_$net 0 PWL(0 $level 1 $level)\nRheld_$net $net held_$net 1e12\n"
    }
    append body "\n"

    append body "* Latch decision, the difference of its buffered nodes, and the preamplifier's output split\n"
    append body "Bdecision decision 0 V=v([lindex $latch_nodes 0])-v([lindex $latch_nodes 1])\n"
    append body "Boutput output_split 0 V=v(xcore.outp)-v(xcore.outn)\n\n"

    append body "* A 100 GOhm shunt on every node lets the operating point converge after a\n"
    append body "* temperature change to -40 C, where the idle preamplifier nodes hang on leakage.\n"
    append body ".option klu rshunt=1e11\n"
    append body ".save v(decision) v(output_split) v(vdd) v(dl) v(dlb) v(lclk) v(en) v(q) v(qb) v(sae) v(pre_b) v(rst_a) v(done_a) v(cal_a)"
    append body " v(t4_a) v(t3_a) v(t2_a) v(t1_a) v(t0_a) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vreference_meter)"
    foreach item $saves {
        append body " $item"
    }
    append body "\n"
    if {$extra ne {}} {
        append body "\n$extra\n"
    }
    return $body
}

# write the deck and start ngspice in the run folder, saving the operating point's vectors too
proc corebench::start {run_context file title {saves {}} {extra {}}} {
    variable chan
    variable context
    variable condition
    set context $run_context
    set library [bench::cosim_library]
    set saves [lsort -unique [concat $saves [lsearch -all -inline -not -glob [corebench::op_saves] @*]]]
    set handle [open [bench::setting netlist]]
    set netlist [read $handle]
    close $handle
    set latch_nodes [lmap net {sa sb} {bench::inner_node $netlist sense_core xcore xlat.$net}]
    set body [corebench::deck_body $context $library $saves $latch_nodes $extra]
    bench::spiceinit $context
    cd [dict get $context dir]

    # take every node's rest voltage once, as a starting guess for every later operating point
    # Without it each trial's operating point took about 250 Newton
    # iterations, about a quarter of the trial.
    if {[catch {
        set deck [bench::deck $context $file $title $body]
        set chan [spicepipe::start $deck]
        set nodesets [corebench::rest_voltages]
        spicepipe::stop $chan
        variable forced {}
        variable holding 0
        set deck [bench::deck $context $file $title "$body\n* Rest voltages of a first operating point\n$nodesets"]
        set chan [spicepipe::start $deck]
    } message]} {
        bench::fail $message
    }
    dict set condition temperature [dict get $context temp]
    return $chan
}

# node voltages at rest with a code held, as .nodeset lines
proc corebench::rest_voltages {} {
    variable chan
    corebench::force_code 16
    spicepipe::run $chan "save all"
    spicepipe::run $chan "op"
    set lines {}
    foreach line [spicepipe::send $chan "print all"] {
        if {[regexp {^([a-z][\w.]*)\s+=\s+(\S+)$} $line -> node value] && [string is double -strict $value]} {
            lappend lines ".nodeset v($node)=$value"
        }
    }
    if {[llength $lines] < 20} {
        error "corebench: the first operating point gave [llength $lines] node voltages"
    }
    return [join $lines \n]
}

proc corebench::stop {} {
    variable chan
    if {$chan ne {}} {
        spicepipe::stop $chan
        set chan {}
    }
}

# send an alter and fail on any complaint
proc corebench::alter {command} {
    variable chan
    set out [spicepipe::send $chan "alter $command"]
    foreach line $out {
        if {[regexp -nocase {error|no such|not found|unknown|could not} $line]} {
            error "corebench: alter $command failed: $line"
        }
    }
}

proc corebench::pwl {points} {
    return "\[ [join $points { }] \]"
}

# hold a code at the trim drivers for the following trials
proc corebench::force_code {code} {
    variable context
    variable forced
    set vdd [dict get $context vdd]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "corebench: code '$code' is not 0 to 31"
    }
    variable holding 1
    corebench::alter "@vhold\[dc\] = 1"
    foreach bit {4 3 2 1 0} {
        corebench::alter "@vcode$bit\[dc\] = [expr {(($code >> $bit) & 1) * $vdd}]"
    }
    set forced $code
}

# supply ripple, as low and high offsets from the corner supply with a phase against SAE
proc corebench::ripple_levels {vdd} {
    set low [expr {min(max($vdd - 0.05, 1.62), 1.88)}]
    return [list [expr {$low - $vdd}] [expr {$low + 0.1 - $vdd}]]
}

# points of a square ripple with 200 ps edges whose rising edges are centred at centre + k periods
# The ripple starts from its mean, so the operating point that a trial starts
# from already sits at the mean supply. Started from the low level, the
# supply would step up by half the ripple with the first edge, and the bias
# nets would still be settling from that step in the window.
proc corebench::ripple_points {low high centre stop} {
    variable period
    set points [list 0 [expr {($low + $high) / 2.0}]]
    set first [expr {int(floor(-$centre / $period)) - 1}]
    for {set k $first} {$centre + $k * $period - 100e-12 < $stop} {incr k} {
        set rise [expr {$centre + $k * $period - 100e-12}]
        foreach {offset level} [list 0 $low 200e-12 $high 2.5e-9 $high 2.7e-9 $low] {
            set time [expr {$rise + $offset}]
            if {$time > 1e-15} {
                lappend points [format %.6g $time] $level
            }
        }
    }
    return $points
}

# set the sense cycle, ripple and common mode of the following trials
proc corebench::set_condition {release {ripple_phase {}} {common_mode 0.0}} {
    variable context
    variable timing
    variable condition
    variable period
    set vdd [dict get $context vdd]
    set timing [corebench::timeline $release]
    dict set condition release $release
    dict set condition phase $ripple_phase
    dict set condition common $common_mode

    set sae [dict get $timing sae]
    set sae_off [dict get $timing sae_off]
    corebench::alter "@vsupply\[pwl\] = [corebench::pwl [list 0 $vdd 1 $vdd]]"
    corebench::alter "@vreference\[pwl\] = [corebench::pwl {0 1.2 1 1.2}]"
    corebench::alter "@vrst\[pwl\] = [corebench::pwl {0 0 1 0}]"
    corebench::alter "@vclk\[pulse\] = [corebench::pwl [list 0 $vdd 1 100p 100p 9.9n 20n]]"
    corebench::alter "@vpre\[pwl\] = [corebench::pwl [list 0 0 $release 0 [expr {$release + 100e-12}] $vdd]]"
    corebench::alter "@vsae\[pwl\] = [corebench::pwl [list 0 0 $sae 0 [expr {$sae + 100e-12}] $vdd $sae_off $vdd [expr {$sae_off + 100e-12}] 0]]"

    # centre the rising ripple edge phase/360 of a period after SAE
    if {$ripple_phase eq {}} {
        corebench::alter "@vripple\[pwl\] = [corebench::pwl {0 0 1 0}]"
    } else {
        lassign [corebench::ripple_levels $vdd] low high
        set centre [expr {$sae + 50e-12 + $ripple_phase / 360.0 * $period}]
        corebench::alter "@vripple\[pwl\] = [corebench::pwl [corebench::ripple_points $low $high $centre [expr {[dict get $timing stop] + $period}]]]"
    }
    return $timing
}

# change the device temperature without a reset, which would drop every alter
proc corebench::set_temperature {temperature} {
    variable chan
    variable condition
    spicepipe::run $chan "option temp=$temperature"
    dict set condition temperature $temperature
}

# the falling ripple edges, as centre times, inside one window
proc corebench::falling_edges {ripple_phase from to} {
    variable timing
    variable period
    set sae [dict get $timing sae]
    set rising [expr {$sae + 50e-12 + $ripple_phase / 360.0 * $period}]
    set edges {}
    for {set k -8} {$k <= 8} {incr k} {
        set falling [expr {$rising + $period / 2.0 + $k * $period}]
        if {$falling > $from && $falling < $to} {
            lappend edges $falling
        }
    }
    return $edges
}

# run one transient and check its temperature and end time
# The truncation error sets the step through the window's fast edges. The
# 50 ps limit acts on the settled parts before release and after the
# decision, and took 40% of the points out of a trial against 20 ps.
# A transient given stop conditions ends at the first that is met, and
# returns 1 then, or 0 once it reaches its stop time.
proc corebench::transient {stop {max_step 50e-12} {conditions {}}} {
    variable chan
    variable condition
    variable trial_count
    variable trial_limit
    if {[incr trial_count] > $trial_limit} {
        error "corebench: more than $trial_limit transients in one run"
    }
    variable holding
    variable destroyed
    if {$holding} {
        spicepipe::send $chan "destroy all"
        set destroyed 1
    }
    foreach stop_condition $conditions {
        spicepipe::run $chan "stop when $stop_condition"
    }

    # Old plots are dropped only while the bench holds the code, because
    # destroying them loses the event data that d_cosim needs on the next
    # run, and its outputs then never change. Every kept plot slows each
    # measure that follows (to about 1 s a trial after 25 trials).
    # ngspice reports a met condition as an interrupted analysis.
    set out [spicepipe::send $chan "tran 10p $stop 0 $max_step"]
    set met [llength [lsearch -all -regexp $out {condition met: stop}]]
    if {$met} {
        set out [lsearch -all -inline -not -regexp $out {Too many iterations without convergence|simulation interrupted}]
    }
    spicepipe::check "tran 10p $stop 0 $max_step" $out

    # clear the stop conditions by number, since delete all would clear the saves too
    set cleared [corebench::delete_entries {stop\s+when}]
    if {$cleared != [llength $conditions]} {
        error "corebench: $cleared stop conditions listed after the transient, [llength $conditions] set"
    }
    set temperature {}
    foreach line $out {
        regexp {Doing analysis at TEMP = (\S+)} $line -> temperature
    }
    if {![string is double -strict $temperature]} {
        error "corebench: the transient reported no temperature"
    }
    if {[dict exists $condition temperature] && abs($temperature - [dict get $condition temperature]) > 0.01} {
        error "corebench: the transient ran at $temperature C, not [dict get $condition temperature] C"
    }
    set last [spicepipe::value $chan "time\[length(time)-1\]"]
    if {!$met && $last < $stop * 0.999} {
        error "corebench: transient stopped at $last s of $stop s"
    }
    variable last_condition $condition
    return [expr {$met > 0}]
}

# a value at the release from the last transient, which must have run under
# the present condition (for quantities that do not depend on the drive)
proc corebench::last_value {expression} {
    variable chan
    variable condition
    variable last_condition
    variable timing
    if {$last_condition ne $condition} {
        error "corebench: no transient has run under the present condition"
    }
    return [spicepipe::measure $chan last "FIND $expression AT=[dict get $timing release]"]
}

# one forced trial at a differential drive step, returning split and decision
proc corebench::trial {drive {fresh 0}} {
    variable chan
    variable forced
    variable context
    variable timing
    variable condition
    variable trials
    set key [list $forced $condition $drive]
    if {!$fresh && [dict exists $trials $key]} {
        return [dict get $trials $key]
    }
    set common [dict get $condition common]
    set half [expr {[dict get $context vdd] / 2.0}]
    corebench::alter "@vsetp\[dc\] = [expr {$common + $drive / 2.0}]"
    corebench::alter "@vsetn\[dc\] = [expr {$common - $drive / 2.0}]"

    # run until one buffered latch node stands half a supply over the other
    variable trial_step
    set decided [corebench::transient [dict get $timing stop] $trial_step \
        [list "v(decision) > $half" "v(decision) < -$half"]]
    set sae [dict get $timing sae]
    set strobe [spicepipe::measure $chan strobe "WHEN v(lclk)=$half RISE=1 FROM=$sae"]

    # give an undecided trial a longer request, for this trial and all later ones
    # The latch resets when the request falls. A late strobe leaves it too
    # little time, and a search drives it near its metastable point on
    # purpose, where it can take several ns at the cold corners. A trial that
    # decides ends at its decision, so the longer request costs only the
    # trials that need it.
    if {!$decided} {
        variable latch_time
        variable window_extra
        variable window_extra_limit
        set late [expr {$strobe + $latch_time - [dict get $timing sae_off]}]
        set extra [expr {$window_extra + max(1e-9, ceil($late / 1e-9) * 1e-9)}]
        if {$extra > $window_extra_limit} {
            error "corebench: latch unresolved at drive $drive, [format %.2f [expr {([dict get $timing stop] - $strobe) * 1e9}]] ns after the strobe"
        }
        set window_extra $extra
        bench::say "no decision at drive [format %.4g $drive] with the strobe [format %.2f [expr {($strobe - $sae) * 1e9}]] ns after the request, which now stays high [format %.1f [expr {5 + $window_extra * 1e9}]] ns"
        corebench::set_condition [dict get $condition release] [dict get $condition phase] [dict get $condition common]
        return [corebench::trial $drive 1]
    }
    set decided_at [spicepipe::value $chan "time\[length(time)-1\]"]
    set decision [expr {[spicepipe::value $chan "v(decision)\[length(time)-1\]"] > 0 ? 1 : 0}]

    # the latch samples the preamplifier as LCLK starts to rise, before its kickback
    set onset [spicepipe::measure $chan onset "WHEN v(lclk)=[expr {0.1 * [dict get $context vdd]}] RISE=1 FROM=$sae"]
    set line_p [spicepipe::measure $chan line_p "FIND v(dl) AT=$strobe"]
    set line_n [spicepipe::measure $chan line_n "FIND v(dlb) AT=$strobe"]
    set precharge [spicepipe::measure $chan precharge "FIND v(dl) AT=[dict get $timing release]"]
    set open [spicepipe::measure $chan open "WHEN v(en)=$half RISE=1 FROM=$sae"]
    set output [expr {[spicepipe::measure $chan out_p "FIND v(xcore.outp) AT=$onset"] \
        - [spicepipe::measure $chan out_n "FIND v(xcore.outn) AT=$onset"]}]

    # common mode of the lines as the window opens and at the strobe
    set at_open [expr {([spicepipe::measure $chan open_p "FIND v(dl) AT=$open"] + [spicepipe::measure $chan open_n "FIND v(dlb) AT=$open"]) / 2.0}]
    set common [expr {($line_p + $line_n) / 2.0 - $precharge}]

    # check the code on the trim lines
    set code 0
    foreach bit {4 3 2 1 0} {
        set level [spicepipe::measure $chan trim_level "FIND v(trim$bit) AT=$strobe"]
        set code [expr {$code | (($level > $half) << $bit)}]
    }
    if {$code != $forced} {
        error "corebench: the trim lines held code $code at the strobe, $forced was forced"
    }

    set result [dict create split [expr {$line_p - $line_n}] decision $decision output $output \
        strobe $strobe onset $onset open $open decided $decided_at common $common precharge $precharge \
        drop [expr {$at_open - ($line_p + $line_n) / 2.0}]]
    dict set trials $key $result
    return $result
}

proc corebench::decide {drive} {
    return [dict get [corebench::trial $drive] decision]
}

# measure device quantities at the strobe of a fresh trial, as LCLK starts to rise
# Device quantities are saved for this trial alone, since saving them at
# every point of every trial costs about 5 % of a trial.
proc corebench::probe {drive expressions} {
    variable chan
    foreach vector [lsearch -all -inline -glob $expressions @*] {
        spicepipe::run $chan "save $vector"
    }
    set result [corebench::trial $drive 1]
    set strobe [dict get $result onset]
    set values {}
    foreach expression $expressions {
        lappend values [spicepipe::measure $chan probe "FIND $expression AT=$strobe"]
    }
    corebench::delete_entries {save\s+@}
    return $values
}

# delete the numbered saves or stop conditions that ngspice's status lists under a pattern, returning their count
proc corebench::delete_entries {pattern} {
    variable chan
    set numbers {}
    foreach line [spicepipe::send $chan status] {
        if {[regexp "^\\s*(\\d+)\\s+$pattern" $line -> number]} {
            lappend numbers $number
        }
    }
    if {[llength $numbers]} {
        spicepipe::run $chan "delete [join $numbers]"
    }
    return [llength $numbers]
}

# trip point as the split at the strobe, between the closest trials on either side
# Once one search has run under a condition, the preamplifier output at
# which the latch tripped there, and its slope against the drive, turn one
# trial at the guess into a guess within about a resolution, and the window
# starts that narrow. Under a new condition (another temperature, ripple
# phase or common mode) the last condition's threshold gives a rougher
# guess. The trip point still lies between two decisions of opposite sign
# no more than a resolution apart.
proc corebench::trip {guess width resolution {maximum 0.6}} {
    variable forced
    variable condition
    variable trials
    variable thresholds
    variable last_threshold
    set known {}
    if {[dict exists $thresholds $condition]} {
        set known [dict get $thresholds $condition]
        set start [expr {0.45 * $resolution}]
    } elseif {$last_threshold ne {}} {
        set known $last_threshold
        set start [expr {2.0 * $resolution}]
    }
    if {$known ne {}} {
        lassign $known level slope
        set first [corebench::trial $guess]
        set guess [expr {$guess + ($level - [dict get $first output]) / $slope}]
        set width $start
    }
    set window [search::step_out corebench::decide $guess $width $maximum]
    set drive [search::trip corebench::decide {*}$window $resolution 20]

    # closest trials on either side, and the output against the drive inside the window
    lassign $window low high
    set below {}
    set above {}
    set points {}
    dict for {key result} $trials {
        lassign $key trial_code trial_condition trial_drive
        if {$trial_code != $forced || $trial_condition ne $condition} {
            continue
        }
        if {$trial_drive >= $low && $trial_drive <= $high} {
            lappend points [list $trial_drive [dict get $result output]]
        }
        if {[dict get $result decision] == 0} {
            if {$below eq {} || $trial_drive > [dict get $below drive]} {
                set below [dict replace $result drive $trial_drive]
            }
        } elseif {$above eq {} || $trial_drive < [dict get $above drive]} {
            set above [dict replace $result drive $trial_drive]
        }
    }
    if {$below eq {} || $above eq {} || [dict get $below drive] > [dict get $above drive]} {
        error "corebench: trials around drive $drive are not monotonic"
    }
    # a slope from a narrow window is mostly the simulator's noise, so the last wide one stands
    set slope [corebench::slope $points]
    if {[llength $points] < 3 || $high - $low < 4 * $resolution || !($slope > 0)} {
        set slope [expr {[dict exists $thresholds $condition] ? [lindex [dict get $thresholds $condition] 1] : 0.0}]
    }
    if {$slope > 0} {
        set last_threshold [list [expr {([dict get $below output] + [dict get $above output]) / 2.0}] $slope]
        dict set thresholds $condition $last_threshold
    }
    return [dict create drive $drive split [expr {([dict get $below split] + [dict get $above split]) / 2.0}]]
}

# least-squares slope of y against x over pairs, or 0 where x does not vary
proc corebench::slope {points} {
    set count [llength $points]
    if {$count < 2} {
        return 0.0
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set cross 0.0
    set square 0.0
    foreach point $points {
        lassign $point x y
        set cross [expr {$cross + ($x - $mean_x) * ($y - $mean_y)}]
        set square [expr {$square + ($x - $mean_x) ** 2}]
    }
    if {$square <= 0} {
        return 0.0
    }
    return [expr {$cross / $square}]
}

# split per volt of differential drive, from two trials
proc corebench::gain {{low -0.1} {high 0.1}} {
    set gain [expr {([dict get [corebench::trial $high] split] - [dict get [corebench::trial $low] split]) / ($high - $low)}]
    if {!($gain > 0.05 && $gain < 1.0)} {
        error "corebench: drive gain $gain is out of range, the lines do not follow the drive"
    }
    return $gain
}

# hold a code under a read's timing and scale a search to the drive's coupling into the lines
# Returns the drive gain, the drive that resolves resolution_mv of split, and
# the drive of the gain's second trial, which with the first at no drive
# opens the first search's window.
proc corebench::scale_search {code release resolution_mv} {
    corebench::set_condition $release
    corebench::force_code $code
    set opening 4e-3
    set gain [corebench::gain 0.0 $opening]
    return [dict create gain $gain resolution [expr {$resolution_mv * 1e-3 / $gain}] opening $opening]
}

# calibrate from the supply ramp, returning the code
proc corebench::calibrate {} {
    variable context
    variable ramp
    variable release_delay
    set vdd [dict get $context vdd]
    return [corebench::calibrate_after [list 0 0 $ramp $vdd] [expr {$ramp + $release_delay}] 0]
}

# put the supply and the reference on the given points, with the logic driving the trim
# With follow set, the reference voltage follows the supply in proportion, as
# a reference generator on the same supply would; otherwise it stands at 1.2 V.
# The precharge, request, ripple and drive sources rest. Reset and clock are
# the caller's.
proc corebench::power {supply follow} {
    variable context
    variable holding 0
    variable destroyed
    if {$destroyed} {
        error "corebench: a run of the logic after trials that dropped its event data"
    }
    set vdd [dict get $context vdd]
    corebench::alter "@vsupply\[pwl\] = [corebench::pwl $supply]"
    if {$follow} {
        set reference {}
        foreach {time level} $supply {
            lappend reference $time [expr {1.2 * $level / $vdd}]
        }
        corebench::alter "@vreference\[pwl\] = [corebench::pwl $reference]"
    } else {
        corebench::alter "@vreference\[pwl\] = [corebench::pwl {0 1.2 1 1.2}]"
    }
    corebench::alter "@vhold\[dc\] = 0"
    foreach source {vpre vsae vripple} {
        corebench::alter "@$source\[pwl\] = [corebench::pwl {0 0 1 0}]"
    }
    corebench::alter "@vsetp\[dc\] = 0"
    corebench::alter "@vsetn\[dc\] = 0"
}

# calibrate with the supply on the given points, releasing reset at release
proc corebench::calibrate_after {supply release follow} {
    variable chan
    variable context
    set vdd [dict get $context vdd]

    set stop [expr {$release + 40 * 20e-9}]
    corebench::power $supply $follow
    corebench::alter "@vrst\[pwl\] = [corebench::pwl [list 0 0 $release 0 [expr {$release + 100e-12}] $vdd]]"
    corebench::alter "@vclk\[pulse\] = [corebench::pwl [list 0 $vdd [expr {$release - 10e-9}] 100p 100p 9.9n 20n]]"

    # run until done rises, one cycle after the code took its last bit
    set half [expr {$vdd / 2.0}]
    if {![corebench::transient $stop 5e-9 [list "v(done_a) > $half"]]} {
        error "corebench: calibration not done [expr {round(($stop - $release) / 20e-9)}] cycles after reset release"
    }
    set done [spicepipe::measure $chan t_done "WHEN v(done_a)=$half RISE=1 FROM=$release"]
    set code 0
    foreach bit {4 3 2 1 0} {
        set level [spicepipe::value $chan "v(t${bit}_a)\[length(time)-1\]"]
        set code [expr {$code | (($level > $half) << $bit)}]
    }
    set cycles [expr {($done - $release) / 20e-9}]
    return [dict create code $code done $done cycles $cycles]
}

# trip points of all 32 forced codes, in mV, with their drives and the drive gain
# Each code's search starts from the one before. Going up in code moves the
# trip point down by about one step.
proc corebench::code_trips {resolution_mv} {
    variable trial_count
    corebench::force_code 16
    set gain [corebench::gain]
    set resolution [expr {$resolution_mv * 1e-3 / $gain}]
    bench::say "drive gain [format %.3f $gain] V/V, drive resolution [format %.3g $resolution] V"

    set trips {}
    set drives {}
    set guess 0.1
    set width [expr {0.25e-3 / $gain}]
    set step [expr {-1.8e-3 / $gain}]
    for {set code 0} {$code < 32} {incr code} {
        corebench::force_code $code
        set result [corebench::trip $guess [expr {$code == 0 ? 8 * $width : $width}] $resolution]
        set drive [dict get $result drive]
        if {$code > 0} {
            set step [expr {$drive - [lindex $drives end]}]
        }
        lappend trips [expr {[dict get $result split] * 1e3}]
        lappend drives $drive
        set guess [expr {$drive + $step}]
        bench::say "code $code: trip [format %.3f [lindex $trips end]] mV after $trial_count transients"
    }
    return [dict create trips $trips drives $drives gain $gain]
}

# step and range of a trip list indexed by code, in mV
proc corebench::dac_figures {trips} {
    if {[llength $trips] != 32} {
        error "corebench: [llength $trips] trip points, 32 expected"
    }
    foreach trip $trips {
        if {![string is double -strict $trip]} {
            error "corebench: trip point '$trip' is not a number"
        }
    }
    set steps {}
    for {set code 0} {$code < 31} {incr code} {
        lappend steps [expr {[lindex $trips $code+1] - [lindex $trips $code]}]
    }
    set middle [expr {([lindex $trips 15] + [lindex $trips 16]) / 2.0}]
    set range [expr {min(abs([lindex $trips 0] - $middle), abs([lindex $trips 31] - $middle))}]
    return [dict create step [expr {abs([search::worst $steps])}] range $range middle $middle]
}

# offset before trim, from the trips at the two middle codes
proc corebench::offset_pretrim {trip15 trip16} {
    foreach trip [list $trip15 $trip16] {
        if {![string is double -strict $trip]} {
            error "corebench: trip point '$trip' is not a number"
        }
    }
    return [expr {abs(($trip15 + $trip16) / 2.0)}]
}

# operating point quantities of the sense core: nodes, and device parameters by schematic path
proc corebench::op_quantities {} {
    set quantities [dict create \
        load_p_ua {device xpre.xl2 id} load_n_ua {device xpre.xl1 id} \
        outp_v {node v(xcore.outp)} outn_v {node v(xcore.outn)} vbp_v {node v(vbp)} vbu_v {node v(vbu)} \
        vop_v {node v(vop)} vbn_v {node v(vbn)} vbc_v {node v(vbc)} tail_ua {device xpre.xmt1 id}]
    foreach {name path} {pair_p xpre.xmn1 pair_n xpre.xmp1 tail xpre.xmt1 cascode xpre.xmc1 \
            aux_p xpre.xap1 aux_n xpre.xan1 unit xdac.xu4_1 sink xdac.xkp1 sink_cascode xdac.xkcp} {
        dict set quantities ${name}_vds [list device $path vds]
        dict set quantities ${name}_vdsat [list device $path vdsat]
    }
    return $quantities
}

# vectors of every quantity in the simulated netlist, found once a process
proc corebench::op_vectors {} {
    variable resolved
    if {[info exists resolved]} {
        return $resolved
    }
    set handle [open [bench::setting netlist]]
    set netlist [read $handle]
    close $handle
    set schematic [bench::schematic_text {sense_core preamp trimdac latch}]
    set resolved [dict create]
    dict for {name quantity} [corebench::op_quantities] {
        if {[lindex $quantity 0] eq "node"} {
            dict set resolved $name [dict create vectors [list [list [lindex $quantity 1] 1]] scale 1.0 combine first]
        } else {
            lassign $quantity kind path parameter
            dict set resolved $name [bench::device_vectors $netlist $schematic sense_core xcore $path $parameter]
        }
    }
    return $resolved
}

proc corebench::op_saves {} {
    set saves {}
    dict for {name found} [corebench::op_vectors] {
        foreach pair [dict get $found vectors] {
            lappend saves [lindex $pair 0]
        }
    }
    return [lsort -unique $saves]
}

# the operating point at the strobe of a fresh trial
proc corebench::window_point {drive} {
    set resolved [corebench::op_vectors]
    set vectors [corebench::op_saves]
    set values [dict create]
    foreach vector $vectors value [corebench::probe $drive $vectors] {
        dict set values $vector $value
    }
    set result [dict create]
    dict for {name found} $resolved {
        dict set result $name [bench::combine $found [lmap pair [dict get $found vectors] {dict get $values [lindex $pair 0]}]]
    }
    return $result
}

# hold the window open and the lines at a split about VDD, or release them
# The holds overpower the timer and calsw through 1 Ohm, so the core sees the
# window's levels while every device keeps this process's mismatch.
proc corebench::hold_window {on {split 0.0} {step 0.0} {at 0.0}} {
    variable context
    set vdd [dict get $context vdd]
    foreach net {pre_en pre_en_b en lclk dl dlb} {
        corebench::alter "rheld_$net = [expr {$on ? 1 : 1e12}]"
    }
    foreach {net sign} {dl 1 dlb -1} {
        set before [expr {$vdd + $sign * $split / 2.0}]
        set after [expr {$vdd + $sign * ($split + $step) / 2.0}]
        if {$step == 0.0} {
            set points [list 0 $before 1 $before]
        } else {
            set points [list 0 $before $at $before [expr {$at + 10e-12}] $after 1 $after]
        }
        corebench::alter "@vheld_$net\[pwl\] = [corebench::pwl $points]"
    }
}

# the operating point quantities of a DC analysis with the window held open
proc corebench::held_point {split} {
    variable chan
    corebench::hold_window 1 $split
    spicepipe::run $chan "op"
    set result [dict create]
    dict for {name found} [corebench::op_vectors] {
        set values [lmap pair [dict get $found vectors] {spicepipe::value $chan [lindex $pair 0]}]
        dict set result $name [bench::combine $found $values]
    }
    return $result
}

# the settled operating point of this sample with the window held open, at the trip split
proc corebench::settled {split} {
    if {[catch {corebench::held_point $split} result]} {
        error "corebench: settled operating point failed: $result"
    }
    corebench::hold_window 0
    return $result
}

# output time constant at the settled point, from a small differential step on the held lines
# The output moves 63.2% of the way between the two operating points in one
# time constant. The step is large enough for the transient's tolerances on
# outputs near 1.3 V, and small against the pair's linear range.
proc corebench::time_constant {split {step 4e-3}} {
    variable chan
    set before [corebench::held_point $split]
    set after [corebench::held_point [expr {$split + $step}]]
    set start [expr {[dict get $before outp_v] - [dict get $before outn_v]}]
    set end [expr {[dict get $after outp_v] - [dict get $after outn_v]}]
    if {abs($end - $start) < 0.5 * $step} {
        error "corebench: the held outputs moved [format %.3g [expr {($end - $start) * 1e3}]] mV for a $step V step"
    }
    set at 0.2e-9
    corebench::hold_window 1 $split $step $at
    set level [expr {$start + (1.0 - exp(-1.0)) * ($end - $start)}]
    set direction [expr {$end > $start ? "RISE" : "FALL"}]
    set beyond [expr {$start + (1.0 - exp(-1.5)) * ($end - $start)}]
    set condition [expr {$end > $start ? "v(output_split) > $beyond" : "v(output_split) < $beyond"}]
    if {![corebench::transient 20e-9 50e-12 [list $condition]]} {
        error "corebench: the held outputs did not settle within 20 ns of the step"
    }
    set crossing [spicepipe::measure $chan tau "WHEN v(output_split)=$level $direction=1"]
    corebench::hold_window 0
    return [expr {$crossing - $at - 5e-12}]
}

# compare the strobe with the settled point: load current, output common mode, saturation margins
proc corebench::op_rows {strobe settled} {
    foreach point [list $strobe $settled] {
        foreach name [dict keys [corebench::op_quantities]] {
            if {![dict exists $point $name] || ![string is double -strict [dict get $point $name]]
                    || [catch {expr {[dict get $point $name] + 0.0}}]} {
                error "corebench: operating point value '$name' is missing or not a number"
            }
        }
    }
    set load_deviation 0.0
    foreach side {p n} {
        set settled_load [expr {abs([dict get $settled load_${side}_ua])}]
        if {$settled_load <= 0} {
            error "corebench: the settled load $side carries no current"
        }
        set deviation [expr {abs(abs([dict get $strobe load_${side}_ua]) / $settled_load - 1.0) * 100.0}]
        set load_deviation [expr {max($load_deviation, $deviation)}]
    }
    set common [expr {([dict get $strobe outp_v] + [dict get $strobe outn_v]) / 2.0}]
    set settled_common [expr {([dict get $settled outp_v] + [dict get $settled outn_v]) / 2.0}]
    set margins [dict create]
    foreach source {pair_p pair_n tail cascode aux_p aux_n unit sink sink_cascode} {
        dict set margins $source [expr {(abs([dict get $strobe ${source}_vds]) - abs([dict get $strobe ${source}_vdsat])) * 1e3}]
    }
    return [dict create load_dev_pct $load_deviation \
        cm_dev_mv [expr {abs($common - $settled_common) * 1e3}] \
        common_v $common settled_common_v $settled_common \
        sat_margin_mv [tcl::mathfunc::min {*}[dict values $margins]] margins $margins]
}
