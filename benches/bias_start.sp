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

Xdut iref vbn vbc vbp vbu vbs vdd_bias 0 bias

* Consumers, as real gates
XLtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
XLcascode vdd vbc tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
XLaux 0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
XLunit 0 vbu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
XLsink vdd vbs 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=20
XLsinkhalf vdd vbs 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2

* Test mirrors, one reference device each
XTn test_x vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTc test_n vbc test_x 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtest_n vdd test_n 0
XTp test_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtest_p test_p 0 0
XTu test_u vbu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtest_u test_u 0 0
XTs test_s vbs 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vtest_s vdd test_s 0

.tran 1n {ramp_us*1u+3u} 0 5n

.control
run
echo "bias_start: transient done, ramp $&ramp_time s"

* Check the run reached past the ramp
let last = length(time) - 1
if time[last] < (stop_time - 1n)
  echo "Error: transient stopped early at $&time[last] s"
  quit 1
end

* Reference currents, final values
let i_tail = i(Vtest_n)
let i_aux = i(Vtest_p)
let i_unit = i(Vtest_u)
let i_sink = i(Vtest_s)
let it_ua = i_tail[last]*1e6
let ip_ua = i_aux[last]*1e6
let iunit_ua = i_unit[last]*1e6
let isink_ua = i_sink[last]*1e6
let ibias_ua = i(Vbias_meter)[last]*1e6

* Find the last sample outside the 5% band
let outside = (abs(i_tail - i_tail[last]) gt 0.05*abs(i_tail[last]))
let outside = outside + (abs(i_aux - i_aux[last]) gt 0.05*abs(i_aux[last]))
let outside = outside + (abs(i_unit - i_unit[last]) gt 0.05*abs(i_unit[last]))
let outside = outside + (abs(i_sink - i_sink[last]) gt 0.05*abs(i_sink[last]))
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

print settle_us
print it_ua
print ip_ua
print iunit_ua
print isink_ua
print ibias_ua
.endc

.end
