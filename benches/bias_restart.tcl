# Bias start-up from zero and after a supply interruption, and a calibration after it
#
# The bias carries its loads of the top level: the drawn sense core, the
# timer's VBN stages, calsw and the control drivers, with the calibration
# logic in d_cosim. VDD, the drivers' rail and the reference voltage rise
# together over ramp_ns, stand 3 us, fall in 10 ns, stay off 1 us and rise
# again over ramp_ns. Test mirrors of a tail unit under its cascode, an
# auxiliary unit, a DAC unit and a sink unit, with VOP and VCS, must come
# within 5 % of their values before the interruption, as in the bias start-up
# row. A calibration released 1 us after VDD is back, as the datasheet allows,
# is then judged on the residual offset at its code.

source [file join [file dirname [info script]] lib corebench.tcl]

set context [bench::context bias_restart]
set options [bench::options $argv {release_ns 0.2 resolution_mv 0.1}]
set started [clock milliseconds]
if {[catch {bench::setting ramp_ns} ramp_ns] || ![string is double -strict $ramp_ns] || $ramp_ns <= 0} {
    bench::fail "SIGNOFF_RAMP_NS must be a ramp time in ns: $ramp_ns"
}
set vdd [dict get $context vdd]

# supply timeline
set ramp [expr {$ramp_ns * 1e-9}]
set standing 3e-6
set fall 10e-9
set off 1e-6
set watch 8e-6
set t_up $ramp
set t_down [expr {$ramp + $standing}]
set t_return [expr {$t_down + $fall + $off}]
set t_back [expr {$t_return + $ramp}]
set supply [list 0 0 $t_up $vdd $t_down $vdd [expr {$t_down + $fall}] 0 $t_return 0 $t_back $vdd]

# one unit of each reference, its drain held at the level of the unit it copies
# The buffers are the bench's own and draw nothing from VOP or VCS.
set mirrors {* Test mirrors, one unit of each reference, as in the bias start-up deck
Etest_output test_output 0 vop 0 1
Etest_source test_source 0 xbias.vcs 0 1
Vtest_n test_source test_n 0
XTc test_n vbc test_x 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTn test_x vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtest_p test_p test_output 0
XTp test_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtest_u test_u test_output 0
XTu test_u vbu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtest_s test_output test_s 0
XTs test_s vbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58}
set probes {tail i(vtest_n) aux i(vtest_p) unit i(vtest_u) sink i(vtest_s) vop v(vop) vcs v(xbias.vcs)}
set levels {vbn v(vbn) vbc v(vbc) vbp v(vbp) vbu v(vbu) vbs v(vbs) vop v(vop)}
set saves [list i(vtest_n) i(vtest_p) i(vtest_u) i(vtest_s) v(xbias.vcs) v(vbn) v(vbc) v(vbp) v(vbu) v(vbs) v(vop)]

# the supply and reference on the timeline, reset held low and the clock still
proc power_cycle {stop} {
    global supply vdd
    corebench::power $supply 1
    corebench::alter "@vrst\[pwl\] = [corebench::pwl {0 0 1 0}]"
    corebench::alter "@vclk\[pulse\] = [corebench::pwl [list 0 $vdd 1 100p 100p 9.9n 20n]]"
    corebench::transient $stop 5e-9
}

# values of the probes at one time
proc probe_values {names time} {
    set values {}
    foreach {name expression} $names {
        dict set values $name [spicepipe::measure $corebench::chan p_$name "FIND $expression AT=$time"]
    }
    return $values
}

# time from `from` until every probe stays within 5 % of its reference, watched until `until`
# A probe still outside at the end of the watch gives the whole watch, and says so.
proc settle_time {reference from until} {
    global probes
    set chan $corebench::chan
    set terms {}
    foreach {name expression} $probes {
        set value [dict get $reference $name]
        lappend terms "(abs($expression - ($value)) gt [expr {0.05 * abs($value)}])"
    }
    spicepipe::run $chan "let outside = [join $terms { + }]"
    spicepipe::run $chan "let watched = (time ge $from) * (time le $until)"
    spicepipe::run $chan "let last_outside = vecmax(time * (outside gt 0) * watched)"
    spicepipe::run $chan "let watch_end = vecmax(time * watched)"
    set last [spicepipe::value $chan last_outside]
    set end [spicepipe::value $chan watch_end]
    if {$last >= $end} {
        bench::say "a probe is still outside its 5 % band [format %.2f [expr {($until - $from) * 1e6}]] us after [format %.3f [expr {$from * 1e6}]] us"
    }
    return [expr {max(0.0, $last - $from)}]
}

corebench::start $context bias_restart.cir "* Bias start-up and restart with its loads" $saves $mirrors

if {[catch {
    # calibrate with reset released 1 us after VDD is back
    set release [expr {$t_back + 1e-6}]
    set calibration [corebench::calibrate_after $supply $release 1]
    set code [dict get $calibration code]
    bench::say "calibrated to code $code in [format %.1f [dict get $calibration cycles]] cycles after a reset release 1 us after VDD returned"

    # the start-up and the restart, reset held low, watched long after the return
    power_cycle [expr {$t_back + $watch}]
    set before [probe_values $probes [expr {$t_down - 1e-9}]]
    foreach name {tail aux unit sink} {
        set floor [expr {$name in {tail aux} ? 1e-6 : 0.1e-6}]
        if {abs([dict get $before $name]) < $floor} {
            error "the $name test mirror carries [format %.3g [expr {abs([dict get $before $name]) * 1e6}]] uA before the interruption, the bias did not start"
        }
    }
    set start_us [expr {[settle_time $before $t_up [expr {$t_down - 1e-9}]] * 1e6}]
    set restart_us [expr {[settle_time $before $t_back [expr {$t_back + $watch}]] * 1e6}]
    set settled_levels [probe_values $levels [expr {$t_down - 1e-9}]]
    set release_levels [probe_values $levels $release]
    foreach {name expression} $levels {
        bench::say "$name [format %.3f [dict get $settled_levels $name]] V before the interruption, [format %.3f [dict get $release_levels $name]] V 1 us after VDD returned"
    }
    set release_probes [probe_values $probes $release]
    foreach name {tail aux unit sink} {
        bench::say "$name test mirror [format %.3f [expr {abs([dict get $before $name]) * 1e6}]] uA before the interruption, [format %.3f [expr {abs([dict get $release_probes $name]) * 1e6}]] uA 1 us after VDD returned"
    }

    # the residual offset at the calibrated code, on a settled bias
    set scale [corebench::scale_search $code [expr {[dict get $options release_ns] * 1e-9}] [dict get $options resolution_mv]]
    set half [expr {[dict get $scale opening] / 2.0}]
    set result [corebench::trip $half $half [dict get $scale resolution]]
    set residual [expr {[dict get $result split] * 1e3}]
    bench::say "residual [format %.3f $residual] mV at code $code, $corebench::trial_count transients"
} message]} {
    corebench::stop
    bench::fail $message
}
corebench::stop

bench::say "[expr {([clock milliseconds] - $started) / 1000}] s, $corebench::trial_count transients"
bench::figure start_us $start_us
bench::figure restart_us $restart_us
bench::figure cal_code $code %d
bench::figure residual_mv [expr {abs($residual)}]
bench::figure residual_signed_mv $residual
foreach {name expression} $levels {
    bench::figure release_${name}_v [dict get $release_levels $name]
}
