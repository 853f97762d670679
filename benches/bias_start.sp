* Bias start-up

.param ramp_us=1
.csparam ramp_time={ramp_us*1u}
.csparam stop_time={ramp_us*1u+3u}

* Supply ramp through the source resistance
Vsupply supply 0 PWL(0 0 {ramp_us*1u} {vdd})
Rsupply supply vdd 10
Vbias_meter vdd vdd_bias 0

* Reference current, 1.2 V over the resistor, rising with the supply
Vreference reference 0 PWL(0 0 {ramp_us*1u*1.2/vdd} 1.2)
XRreference reference reference_meter 0 sky130_fd_pr__res_high_po w=0.35 l=119.5
Vreference_meter reference_meter 0 0
Freference vdd iref Vreference_meter 1

Xdut iref vbn vbc vbp vbu vbs vop vdd_bias 0 bias

* Preamplifier levels, buffered so the loads draw nothing from VOP and VCS
Eoutput output 0 vop 0 1
Esource source 0 xdut.vcs 0 1

* Tail stack of one preamplifier, 100 uA at tt, top held at VCS
Vstack_meter source stack_top 0
XLcascode1 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLcascode2 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLcascode3 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLcascode4 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLcascode5 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLcascode6 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLcascode7 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLcascode8 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLcascode9 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLcascode10 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLswitch stack_mid vdd_bias stack_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLtail1 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLtail2 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLtail3 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLtail4 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLtail5 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLtail6 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLtail7 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLtail8 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLtail9 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLtail10 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16

* Auxiliary sources, both sides
XLaux1 output vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLaux2 output vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLaux3 output vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLaux4 output vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLaux5 output vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLaux6 output vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLaux7 output vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLaux8 output vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16

* DAC units and common-mode sinks
XLunit1 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit2 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit3 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit4 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit5 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit6 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit7 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit8 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit9 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit10 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit11 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit12 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit13 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit14 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit15 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLunit16 output vbu vdd vdd sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink1 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink2 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink3 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink4 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink5 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink6 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink7 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink8 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink9 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink10 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink11 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink12 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink13 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink14 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink15 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink16 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink17 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink18 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink19 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink20 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink21 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink22 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink23 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink24 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink25 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink26 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink27 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink28 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink29 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink30 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XLsink31 output vbs 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16

* Test mirrors, one unit each
Vtest_n source test_n 0
XTc test_n vbc test_x 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTn test_x vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtest_p test_p output 0
XTp test_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtest_u test_u output 0
XTu test_u vbu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtest_s output test_s 0
XTs test_s vbs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 1n {ramp_us*1u+3u} 0 5n

.control
save all @m.xltail1.msky130_fd_pr__nfet_01v8[vdsat] @m.xlcascode1.msky130_fd_pr__nfet_01v8[vdsat]
echo "bias_start: supply ramp $&ramp_time s, running the transient"
run
echo "bias_start: transient done"

* Check the run reached past the ramp
let last = length(time) - 1
if time[last] < (stop_time - 1n)
  echo "Error: transient stopped early at $&time[last] s"
  quit 1
end

* Test currents and levels at the end
let i_tail = i(Vtest_n)
let i_aux = i(Vtest_p)
let i_unit = i(Vtest_u)
let i_sink = i(Vtest_s)
let v_output = v(vop)
let v_source = v(xdut.vcs)
let it_ua = i_tail[last]*1e6
let ip_ua = i_aux[last]*1e6
let iunit_ua = i_unit[last]*1e6
let isink_ua = i_sink[last]*1e6
let ibias_ua = i(Vbias_meter)[last]*1e6
let vop_v = v_output[last]
let vcs_v = v_source[last]
let vbn_v = v(vbn)[last]
let vbc_v = v(vbc)[last]
let vbp_v = v(vbp)[last]
let vbu_v = v(vbu)[last]
let vbs_v = v(vbs)[last]

* Find the last sample outside the 5% band
let outside = (abs(i_tail - i_tail[last]) gt 0.05*abs(i_tail[last]))
let outside = outside + (abs(i_aux - i_aux[last]) gt 0.05*abs(i_aux[last]))
let outside = outside + (abs(i_unit - i_unit[last]) gt 0.05*abs(i_unit[last]))
let outside = outside + (abs(i_sink - i_sink[last]) gt 0.05*abs(i_sink[last]))
let outside = outside + (abs(v_output - vop_v) gt 0.05*abs(vop_v))
let outside = outside + (abs(v_source - vcs_v) gt 0.05*abs(vcs_v))
let last_outside = vecmax(time*(outside gt 0))
let settle_us = (last_outside - ramp_time)*1e6
if settle_us < 0
  let settle_us = 0
end

* A core that never started settles to nothing, so report the whole window
if it_ua < 1 or ip_ua < 1 or iunit_ua < 0.1 or isink_ua < 0.1
  echo "bias_start: a reference current is near zero, the bias did not start"
  let settle_us = (stop_time - ramp_time)*1e6
end

* Saturation margins of the tail stack, from the last sample
let tail_vdsat = @m.xltail1.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_vdsat = @m.xlcascode1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_drain = v(stack_tail)
let cascode_source = v(stack_mid)
let tail_margin_mv = (tail_drain[last] - tail_vdsat[last])*1e3
let cascode_margin_mv = (vcs_v - cascode_source[last] - cascode_vdsat[last])*1e3
let istack_ua = i(Vstack_meter)[last]*1e6

if tail_margin_mv < 100 or cascode_margin_mv < 50
  echo "bias_start: the tail stack is short of its saturation margins"
end

print settle_us
print it_ua
print ip_ua
print iunit_ua
print isink_ua
print ibias_ua
print vop_v
print vcs_v
print vbn_v
print vbc_v
print vbp_v
print vbu_v
print vbs_v
print istack_ua
print tail_margin_mv
print cascode_margin_mv
.endc

.end
