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
    variable forced {}
    variable code_switch 0.6e-9
}

# sense cycle times for a given precharge release
# The request stays high 5 ns, or longer once a trial has shown a strobe that
# leaves the latch less than latch_time before the request falls.
proc corebench::timeline {release} {
    variable window_extra
    dict set timing release $release
    dict set timing sae [expr {$release + 0.6e-9}]
    dict set timing sae_off [expr {$release + 5.6e-9 + $window_extra}]
    dict set timing stop [expr {$release + 6.6e-9 + $window_extra}]
    return $timing
}

# deck of the sense core with timer, bias, calsw, drivers and logic
proc corebench::deck_body {context library saves} {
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

    append body "* Logic sources, changed between runs by alter\n"
    append body "Vrst rst_s 0 PWL(0 0 1 0)\nRrst rst_s rst_a 50\n"
    append body "Vclk clk_s 0 PULSE(0 $vdd 10n 100p 100p 9.9n 20n)\nRclk clk_s clk_a 50\n"
    append body "Vforce force_s 0 DC $vdd\nRforce force_s force_a 50\n"
    foreach bit {4 3 2 1 0} {
        append body "Vc$bit c${bit}_s 0 PWL(0 0 1 0)\nRc$bit c${bit}_s c${bit}_a 50\n"
    }

    append body "\n* Supply, with a series ripple source\n"
    append body "Vsupply supply 0 PWL(0 $vdd 1 $vdd)\n"
    append body "Vripple vdd supply PULSE(0 0 0 200p 200p 2.3n 5n)\n\n"

    append body "* Reference current from its own bench supply\n"
    append body "Vbench bench 0 $vdd\n"
    append body "Vreference reference 0 1.2\n"
    append body "XRreference reference reference_meter 0 sky130_fd_pr__res_high_po w=0.35 l=119.5\n"
    append body "Vreference_meter reference_meter 0 0\n"
    append body "Freference bench iref Vreference_meter 1\n\n"

    append body "* Control drivers, one per logic output\n"
    foreach bit {4 3 2 1 0} {
        append body "Xdrv$bit t${bit}_a trim$bit trim${bit}_b vdd 0 ctldrv\n"
    }
    append body "Xdrvcal cal_a cal_d cal_d_b vdd 0 ctldrv\n"
    append body "Xdrvrel rel_a rel_d rel_d_b vdd 0 ctldrv\n"
    append body "Xdrvfire fire_a fire_d fire_d_b vdd 0 ctldrv\n\n"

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

    append body "* A 100 GOhm shunt on every node lets the operating point converge after a\n"
    append body "* temperature change to -40 C, where the idle preamplifier nodes hang on leakage.\n"
    append body ".option klu rshunt=1e11\n"
    append body ".save v(vdd) v(dl) v(dlb) v(lclk) v(en) v(q) v(qb) v(sae) v(pre_b) v(rst_a) v(done_a) v(cal_a)"
    append body " v(t4_a) v(t3_a) v(t2_a) v(t1_a) v(t0_a) i(vreference_meter)"
    foreach item $saves {
        append body " $item"
    }
    append body "\n"
    return $body
}

# write the deck and start ngspice in the run folder, saving the operating point's vectors too
proc corebench::start {run_context file title {saves {}}} {
    variable chan
    variable context
    variable condition
    set context $run_context
    set library [bench::cosim_library]
    set saves [lsort -unique [concat $saves [corebench::op_saves]]]
    set deck [bench::deck $context $file $title [corebench::deck_body $context $library $saves]]
    bench::spiceinit $context
    cd [dict get $context dir]
    if {[catch {spicepipe::start $deck} result]} {
        bench::fail $result
    }
    set chan $result
    dict set condition temperature [dict get $context temp]
    return $chan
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

# hold a code by force
# d_cosim keeps the model's state from the previous transient but sends no
# output event for a bit that does not change, so on a rerun its bridged
# outputs can stay at 0. The code inputs are therefore stepped 0, 31 and then
# the code, which makes every trim output follow the same sequence in every
# trial. The DAC keeps some charge from its code history, so that history
# must not depend on the trial before. The drawn DAC's switch nodes take about
# 4 ns to settle from these steps (with a release at 2 ns, what one code
# changed on the outputs before EN still fell from 6.9 to 3.0 mV over the last
# ns, against 2.1 mV settled, which it had reached 5 ns after the steps), so
# the benches release precharge 4 ns into a trial, which puts EN 5 ns after
# the steps, as a read finds a code that has stood still since calibration.
proc corebench::force_code {code} {
    variable context
    variable forced
    variable code_switch
    set vdd [dict get $context vdd]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "corebench: code '$code' is not 0 to 31"
    }
    corebench::alter "@vforce\[dc\] = $vdd"
    set full [expr {$code_switch / 2.0}]
    foreach bit {4 3 2 1 0} {
        set level [expr {(($code >> $bit) & 1) * $vdd}]
        set points [list 0 0 $full 0 [expr {$full + 100e-12}] $vdd \
            $code_switch $vdd [expr {$code_switch + 100e-12}] $level]
        corebench::alter "@vc$bit\[pwl\] = [corebench::pwl $points]"
    }
    set forced $code
}

# supply ripple, as low and high offsets from the corner supply with a phase against SAE
proc corebench::ripple_levels {vdd} {
    set low [expr {min(max($vdd - 0.05, 1.62), 1.88)}]
    return [list [expr {$low - $vdd}] [expr {$low + 0.1 - $vdd}]]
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
    corebench::alter "@vrst\[pwl\] = [corebench::pwl {0 0 1 0}]"
    corebench::alter "@vpre\[pwl\] = [corebench::pwl [list 0 0 $release 0 [expr {$release + 100e-12}] $vdd]]"
    corebench::alter "@vsae\[pwl\] = [corebench::pwl [list 0 0 $sae 0 [expr {$sae + 100e-12}] $vdd $sae_off $vdd [expr {$sae_off + 100e-12}] 0]]"

    # centre the rising ripple edge phase/360 of a period after SAE
    if {$ripple_phase eq {}} {
        corebench::alter "@vripple\[pulse\] = [corebench::pwl {0 0 0 200p 200p 2.3n 5n}]"
    } else {
        lassign [corebench::ripple_levels $vdd] low high
        set centre [expr {$sae + 50e-12 + $ripple_phase / 360.0 * $period}]
        set delay [expr {fmod($centre - 100e-12, $period)}]
        if {$delay < 0} {
            set delay [expr {$delay + $period}]
        }
        corebench::alter "@vripple\[pulse\] = [corebench::pwl [list $low $high $delay 200p 200p 2.3n 5n]]"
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
proc corebench::transient {stop {max_step 50e-12}} {
    variable chan
    variable condition
    variable trial_count
    variable trial_limit
    if {[incr trial_count] > $trial_limit} {
        error "corebench: more than $trial_limit transients in one run"
    }

    # Old plots are kept, because destroying them loses the event data that
    # d_cosim needs on the next run, and its outputs then never change.
    set out [spicepipe::run $chan "tran 10p $stop 0 $max_step"]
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
    if {$last < $stop * 0.999} {
        error "corebench: transient stopped at $last s of $stop s"
    }
    variable last_condition $condition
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
    corebench::alter "@vsetp\[dc\] = [expr {$common + $drive / 2.0}]"
    corebench::alter "@vsetn\[dc\] = [expr {$common - $drive / 2.0}]"
    corebench::transient [dict get $timing stop]

    # read the lines at the strobe
    set half [expr {[dict get $context vdd] / 2.0}]
    set sae [dict get $timing sae]
    set strobe [spicepipe::measure $chan strobe "WHEN v(lclk)=$half RISE=1 FROM=$sae"]

    # give a late strobe a longer request, for this trial and all later ones
    variable latch_time
    variable window_extra
    set late [expr {$strobe + $latch_time - [dict get $timing sae_off]}]
    if {$late > 0} {
        set window_extra [expr {$window_extra + ceil($late / 1e-9) * 1e-9}]
        bench::say "strobe [format %.2f [expr {($strobe - [dict get $timing sae]) * 1e9}]] ns after the request, which now stays high [format %.1f [expr {5 + $window_extra * 1e9}]] ns"
        corebench::set_condition [dict get $condition release] [dict get $condition phase] [dict get $condition common]
        return [corebench::trial $drive 1]
    }

    # the latch samples the preamplifier as LCLK starts to rise, before its kickback
    set onset [spicepipe::measure $chan onset "WHEN v(lclk)=[expr {0.1 * [dict get $context vdd]}] RISE=1 FROM=$sae"]
    set line_p [spicepipe::measure $chan line_p "FIND v(dl) AT=$strobe"]
    set line_n [spicepipe::measure $chan line_n "FIND v(dlb) AT=$strobe"]
    set precharge [spicepipe::measure $chan precharge "FIND v(dl) AT=[dict get $timing release]"]
    set open [spicepipe::measure $chan open "WHEN v(en)=$half RISE=1 FROM=$sae"]

    # common mode of the lines as the window opens and at the strobe
    set at_open [expr {([spicepipe::measure $chan open_p "FIND v(dl) AT=$open"] + [spicepipe::measure $chan open_n "FIND v(dlb) AT=$open"]) / 2.0}]
    set common [expr {($line_p + $line_n) / 2.0 - $precharge}]

    # check the code the logic delivered
    set code 0
    foreach bit {4 3 2 1 0} {
        set level [spicepipe::measure $chan trim_level "FIND v(t${bit}_a) AT=$strobe"]
        set code [expr {$code | (($level > $half) << $bit)}]
    }
    if {$code != $forced} {
        error "corebench: the logic gave code $code at the strobe, $forced was forced"
    }

    # read the decision once the window has closed
    set at [expr {[dict get $timing stop] - 50e-12}]
    set q [spicepipe::measure $chan q_end "FIND v(q) AT=$at"]
    set qb [spicepipe::measure $chan qb_end "FIND v(qb) AT=$at"]
    # take a decision still resolving at the window's end by its sign
    # A trip search drives the latch at its metastable point on purpose. The
    # drawn latch at sf_cold can still be resolving when SAE falls there, with
    # Q and QB apart but not yet at the rails. Only outputs that stay together
    # are no decision at all.
    if {abs($q - $qb) < 0.1} {
        error "corebench: latch unresolved at drive $drive (Q $q V, QB $qb V)"
    }
    if {abs($q - $qb) < $half} {
        bench::say "latch still resolving at the window's end at drive [format %.4g $drive] (Q [format %.3f $q] V, QB [format %.3f $qb] V), taken by its sign"
    }
    set result [dict create split [expr {$line_p - $line_n}] decision [expr {$q > $qb ? 1 : 0}] \
        strobe $strobe onset $onset open $open common $common precharge $precharge \
        drop [expr {$at_open - ($line_p + $line_n) / 2.0}]]
    dict set trials $key $result
    return $result
}

proc corebench::decide {drive} {
    return [dict get [corebench::trial $drive] decision]
}

# measure device quantities at the strobe of a fresh trial, as LCLK starts to rise
proc corebench::probe {drive expressions} {
    variable chan
    set result [corebench::trial $drive 1]
    set strobe [dict get $result onset]
    set values {}
    foreach expression $expressions {
        lappend values [spicepipe::measure $chan probe "FIND $expression AT=$strobe"]
    }
    return $values
}

# trip point as the split at the strobe, between the closest trials on either side
proc corebench::trip {guess width resolution {maximum 0.6}} {
    variable forced
    variable condition
    variable trials
    set window [search::bracket corebench::decide $guess $width $maximum]
    set drive [search::trip corebench::decide {*}$window $resolution 20]
    set below {}
    set above {}
    dict for {key result} $trials {
        lassign $key trial_code trial_condition trial_drive
        if {$trial_code != $forced || $trial_condition ne $condition} {
            continue
        }
        if {[dict get $result decision] == 0} {
            if {$below eq {} || $trial_drive > [lindex $below 0]} {
                set below [list $trial_drive [dict get $result split]]
            }
        } elseif {$above eq {} || $trial_drive < [lindex $above 0]} {
            set above [list $trial_drive [dict get $result split]]
        }
    }
    if {$below eq {} || $above eq {} || [lindex $below 0] > [lindex $above 0]} {
        error "corebench: trials around drive $drive are not monotonic"
    }
    return [dict create drive $drive split [expr {([lindex $below 1] + [lindex $above 1]) / 2.0}]]
}

# split per volt of differential drive, from two trials
proc corebench::gain {} {
    set low [dict get [corebench::trial -0.1] split]
    set high [dict get [corebench::trial 0.1] split]
    set gain [expr {($high - $low) / 0.2}]
    if {!($gain > 0.05 && $gain < 1.0)} {
        error "corebench: drive gain $gain is out of range, the lines do not follow the drive"
    }
    return $gain
}

# calibrate from the supply ramp with force low, returning the code
proc corebench::calibrate {} {
    variable chan
    variable context
    variable ramp
    variable release_delay
    variable condition
    set vdd [dict get $context vdd]

    set release [expr {$ramp + $release_delay}]
    set stop [expr {$release + 40 * 20e-9}]
    corebench::alter "@vsupply\[pwl\] = [corebench::pwl [list 0 0 $ramp $vdd]]"
    corebench::alter "@vrst\[pwl\] = [corebench::pwl [list 0 0 $release 0 [expr {$release + 100e-12}] $vdd]]"
    corebench::alter "@vforce\[dc\] = 0"
    corebench::alter "@vpre\[pwl\] = [corebench::pwl {0 0 1 0}]"
    corebench::alter "@vsae\[pwl\] = [corebench::pwl {0 0 1 0}]"
    corebench::alter "@vripple\[pulse\] = [corebench::pwl {0 0 0 200p 200p 2.3n 5n}]"
    corebench::alter "@vsetp\[dc\] = 0"
    corebench::alter "@vsetn\[dc\] = 0"
    foreach bit {4 3 2 1 0} {
        corebench::alter "@vc$bit\[pwl\] = [corebench::pwl {0 0 1 0}]"
    }
    corebench::transient $stop 500e-12

    set half [expr {$vdd / 2.0}]
    set done [spicepipe::measure $chan t_done "WHEN v(done_a)=$half RISE=1 FROM=$release"]
    set code 0
    foreach bit {4 3 2 1 0} {
        set level [spicepipe::measure $chan trim_end "FIND v(t${bit}_a) AT=[expr {$stop - 1e-9}]"]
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
            aux_p xpre.xap1 aux_n xpre.xan1 unit xdac.xu4_1 sink xdac.xkp1} {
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

# the settled operating point with the window held open, from a DC analysis in its own process
# Held enables stand in for the timer here only, so the currents are those of a
# window that never closes. The inputs sit at the trip split about VDD.
proc corebench::settled {context code split} {
    set vdd [dict get $context vdd]
    set body "* Settled operating point\n"
    append body "Vdd vdd 0 $vdd\nVbench bench 0 $vdd\nVreference reference 0 1.2\n"
    append body "XRreference reference reference_meter 0 sky130_fd_pr__res_high_po w=0.35 l=119.5\n"
    append body "Vreference_meter reference_meter 0 0\nFreference bench iref Vreference_meter 1\n"
    append body "Vdl dl 0 [expr {$vdd + $split / 2.0}]\nVdlb dlb 0 [expr {$vdd - $split / 2.0}]\n"
    append body "Vpre_en pre_en 0 $vdd\nVpre_en_b pre_en_b 0 0\nVen en 0 $vdd\nVlclk lclk 0 0\nVcal cal 0 0\n"
    foreach bit {4 3 2 1 0} {
        append body "Vtrim$bit trim$bit 0 [expr {(($code >> $bit) & 1) * $vdd}]\n"
    }
    append body "Xbias iref vbn vbc vbp vbu vbs vop vdd 0 bias\n"
    append body "Xcore dl dlb trim4 trim3 trim2 trim1 trim0 cal pre_en pre_en_b en lclk vbn vbc vbp vbu vbs vop q qb vdd 0 sense_core\n"
    set deck [bench::deck $context settled.cir "* Settled operating point" $body]
    set chan [spicepipe::start $deck]
    set result [dict create]
    if {[catch {
        spicepipe::run $chan "op"
        dict for {name found} [corebench::op_vectors] {
            set values [lmap pair [dict get $found vectors] {spicepipe::value $chan [lindex $pair 0]}]
            dict set result $name [bench::combine $found $values]
        }
    } message]} {
        spicepipe::stop $chan
        error "corebench: settled operating point failed: $message"
    }
    spicepipe::stop $chan
    return $result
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
    foreach source {pair_p pair_n tail cascode aux_p aux_n unit sink} {
        dict set margins $source [expr {(abs([dict get $strobe ${source}_vds]) - abs([dict get $strobe ${source}_vdsat])) * 1e3}]
    }
    return [dict create load_dev_pct $load_deviation \
        cm_dev_mv [expr {abs($common - $settled_common) * 1e3}] \
        common_v $common settled_common_v $settled_common \
        sat_margin_mv [tcl::mathfunc::min {*}[dict values $margins]] margins $margins]
}
