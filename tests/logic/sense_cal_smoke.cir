* sense_cal cosimulation smoke test

* The library path is relative to this folder, so ngspice must be started here.
.model sense_cal d_cosim simulation="../../build/logic/sense_cal_cosim.so" delay=100p

* Comparator threshold in trim codes
.param threshold=11

* Clock and reset
Vclk clk_a 0 PULSE(0 1.8 10n 100p 100p 9.9n 20n)
Vrst rst_a 0 PWL(0 0 107n 0 107.1n 1.8)
Vlow low_a 0 0

* Bridge inputs
Ain [rst_a clk_a low_a low_a low_a low_a low_a low_a] [rst_n clk force c4 c3 c2 c1 c0] in_bridge
.model in_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p

* Calibration logic
Acal [rst_n clk q force c4 c3 c2 c1 c0] [t4 t3 t2 t1 t0 cal cal_rel cal_fire done] sense_cal

* Bridge outputs
Aout [t4 t3 t2 t1 t0 cal cal_rel cal_fire done] [t4_a t3_a t2_a t1_a t0_a cal_a rel_a fire_a done_a] out_bridge
.model out_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

* Test-only comparator and latch
* The trim is weighed into volts (1 V a code) and compared half a code above the threshold, so the search must return the threshold.
Bcode code_a 0 V=16*v(t4_a)+8*v(t3_a)+4*v(t2_a)+2*v(t1_a)+v(t0_a)
Acmp [code_a] [above] cmp_bridge
.model cmp_bridge adc_bridge in_low={threshold+0.5} in_high={threshold+0.5} rise_delay=100p fall_delay=100p
Alatch above cal_fire null null q null latch
.model latch d_dff clk_delay=500p set_delay=100p reset_delay=100p ic=0

.control
echo "smoke: threshold 11, running 700 ns"
tran 50p 700n

* Find the edge on which reset release is seen
meas tran t_release WHEN v(rst_a)=0.9 RISE=1
meas tran t_edge0 WHEN v(clk_a)=0.9 RISE=1 TD=$&t_release
meas tran t_done WHEN v(done_a)=0.5 RISE=1
meas tran code_end FIND v(code_a) AT=690n
meas tran cal_end FIND v(cal_a) AT=690n

* Count cal_rel rises
* The comparison is written gt because the control language reads > as output redirection.
let high = v(rel_a) gt 0.5
let last = length(high) - 1
let steps = high[1,last] * (1 - high[0,last - 1])
let releases = floor(mean(steps) * length(steps) + 0.5)

* Report results
let cycles = floor((t_done - t_edge0) / 20n + 0.5)
let trim = floor(code_end + 0.5)
echo "smoke: done $&t_done s, edge 0 $&t_edge0 s"
echo "smoke: cal at end $&cal_end"
echo "smoke: trim = $&trim"
echo "smoke: cycles_to_done = $&cycles"
echo "smoke: cal_rel_rises = $&releases"
quit
.endc

.end
