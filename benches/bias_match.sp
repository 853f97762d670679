* Bias mismatch at the window's operating point

.options num_threads=1

Vdd vdd 0 {vdd}
Vbias_meter vdd vdd_bias 0

* Reference current, 1.2 V over the resistor
Vreference reference 0 1.2
XRreference reference reference_meter 0 sky130_fd_pr__res_high_po w=0.35 l=119.5
Vreference_meter reference_meter 0 0
Freference vdd iref Vreference_meter 1

Xdut iref vbn vbc vbp vbu vbs vop vdd_bias 0 bias

* Window levels, buffered so the loads draw nothing from VOP and VCS
Esource source 0 xdut.vcs 0 1
Ehold_p hold_p 0 vop 0 1
Ehold_n hold_n 0 vop 0 1

* Tail stack, one instance a finger as extracted, top held at VCS
Vtail_meter source stack_top 0
XLcascode1 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode2 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode3 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode4 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode5 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode6 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode7 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode8 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode9 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode10 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode11 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode12 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode13 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode14 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode15 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode16 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode17 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode18 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode19 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcascode20 stack_top vbc stack_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLswitch stack_mid vdd stack_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLtail1 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail2 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail3 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail4 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail5 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail6 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail7 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail8 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail9 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail10 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail11 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail12 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail13 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail14 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail15 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail16 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail17 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail18 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail19 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLtail20 stack_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Auxiliary sources, one node a side held at the output level
Vaux_p_meter aux_p hold_p 0
XLaux_p1 aux_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_p2 aux_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_p3 aux_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_p4 aux_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_p5 aux_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_p6 aux_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_p7 aux_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_p8 aux_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vaux_n_meter aux_n hold_n 0
XLaux_n1 aux_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_n2 aux_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_n3 aux_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_n4 aux_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_n5 aux_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_n6 aux_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_n7 aux_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLaux_n8 aux_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* One preamplifier load a side with its source switch, carrying that side's
* load current. The floor keeps the operating point solvable when a sample's
* auxiliary source takes more than its half of the tail.
XLswitch_p load_source_p 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLload_p load_p load_p load_source_p vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 nf=2 l=0.35 ad=0.5075 as=1.015 pd=4.08 ps=8.16
Bload_p load_p 0 I = max(i(Vtail_meter)/2 - i(Vaux_p_meter), 1n)
XLswitch_n load_source_n 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLload_n load_n load_n load_source_n vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 nf=2 l=0.35 ad=0.5075 as=1.015 pd=4.08 ps=8.16
Bload_n load_n 0 I = max(i(Vtail_meter)/2 - i(Vaux_n_meter), 1n)

.control
echo "bias_match: operating point with this sample's mismatch"
op

* Figures of the sample, I_T as one tail finger's current
let tail_ua = i(Vtail_meter)*1e6
let it_ua = tail_ua/20
let load_p_ua = tail_ua/2 - i(Vaux_p_meter)*1e6
let load_n_ua = tail_ua/2 - i(Vaux_n_meter)*1e6
let load_spread_pct = 100*abs(load_p_ua - load_n_ua)/((load_p_ua + load_n_ua)/2)
let vop_error_p_mv = (v(vop) - v(load_p))*1e3
let vop_error_n_mv = (v(vop) - v(load_n))*1e3
let vop_error_mv = (vop_error_p_mv + vop_error_n_mv)/2
let ibias_ua = i(Vbias_meter)*1e6
let vop_v = v(vop)

* Keep them across the reset
set it_ua = "$&it_ua"
set load_p_ua = "$&load_p_ua"
set load_n_ua = "$&load_n_ua"
set load_spread_pct = "$&load_spread_pct"
set vop_error_p_mv = "$&vop_error_p_mv"
set vop_error_n_mv = "$&vop_error_n_mv"
set vop_error_mv = "$&vop_error_mv"
set ibias_ua = "$&ibias_ua"
set vop_v = "$&vop_v"

echo "bias_match: the same run without mismatch"
* A reset after alterparam rebuilds every instance with the switch off, which
* matched a run without mismatch to the last digit.
alterparam MC_MM_SWITCH=0
reset
op
let it_nominal_ua = i(Vtail_meter)*1e6/20
let load_nominal_ua = (i(Vtail_meter)/2 - i(Vaux_p_meter))*1e6
let it_dev_pct = 100*abs($it_ua - it_nominal_ua)/it_nominal_ua

echo "it_ua = $it_ua"
echo "it_nominal_ua = $&it_nominal_ua"
echo "it_dev_pct = $&it_dev_pct"
echo "load_p_ua = $load_p_ua"
echo "load_n_ua = $load_n_ua"
echo "load_nominal_ua = $&load_nominal_ua"
echo "load_spread_pct = $load_spread_pct"
echo "vop_error_mv = $vop_error_mv"
echo "vop_error_p_mv = $vop_error_p_mv"
echo "vop_error_n_mv = $vop_error_n_mv"
echo "ibias_ua = $ibias_ua"
echo "vop_v = $vop_v"
.endc

.end
