* Sense core split and decision at plus and minus 10 mV

.include ../circuits/bias.spice

.param split=10m
.csparam stop_time=5n

* Supply and reference current, 1.2 V over the resistor
Vdd vdd 0 {vdd}
Vreference reference 0 1.2
XRreference reference reference_meter 0 sky130_fd_pr__res_high_po w=0.35 l=119.5
Vreference_meter reference_meter 0 0
Fpos vdd iref_pos Vreference_meter 1
Fneg vdd iref_neg Vreference_meter 1

* One bias block for each core
Xbias_pos iref_pos vbn_pos vbc_pos vbp_pos vbu_pos vbs_pos vop_pos vdd 0 bias
Xbias_neg iref_neg vbn_neg vbc_neg vbp_neg vbu_neg vbs_neg vop_neg vdd 0 bias

* Window: tail on at 1 ns, loads on at 1.5 ns, equalizer open at 2 ns, strobe at 2.8 ns
Vpre_en pre_en 0 PWL(0 0 1n 0 1.1n {vdd})
Vpre_en_b pre_en_b 0 PWL(0 {vdd} 1.5n {vdd} 1.6n 0)
Ven en 0 PWL(0 0 2n 0 2.1n {vdd})
Vlclk lclk 0 PWL(0 0 2.8n 0 2.9n {vdd})

* Code 16 with the half step on, which balances the DAC
Vtrim4 trim4 0 {vdd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Vcal cal 0 {vdd}

* Data lines about VDD, the first core sees INP high, the second INP low
Vhigh high 0 {vdd + split/2}
Vlow low 0 {vdd - split/2}
Xpos high low trim4 trim3 trim2 trim1 trim0 cal pre_en pre_en_b en lclk vbn_pos vbc_pos vbp_pos vbu_pos vbs_pos vop_pos q_pos qb_pos vdd 0 sense_core
Xneg low high trim4 trim3 trim2 trim1 trim0 cal pre_en pre_en_b en lclk vbn_neg vbc_neg vbp_neg vbu_neg vbs_neg vop_neg q_neg qb_neg vdd 0 sense_core

.tran 5p 5n

.control
echo "core_latch: running the window"
run
echo "core_latch: transient done"

let last = length(time) - 1
if time[last] < (stop_time - 10p)
  echo "Error: transient stopped early at $&time[last] s"
  quit 1
end

* Preamplifier split at the strobe and the latched states at the end
meas tran outp_pos FIND v(xpos.outp) AT=2.8n
meas tran outn_pos FIND v(xpos.outn) AT=2.8n
meas tran outp_neg FIND v(xneg.outp) AT=2.8n
meas tran outn_neg FIND v(xneg.outn) AT=2.8n
let split_pos_mv = (outp_pos - outn_pos)*1e3
let split_neg_mv = (outp_neg - outn_neg)*1e3
let half = v(vdd)[last]/2
let q_pos_v = v(q_pos)[last]
let qb_pos_v = v(qb_pos)[last]
let q_neg_v = v(q_neg)[last]
let qb_neg_v = v(qb_neg)[last]
let vbn_v = v(vbn_pos)[last]

* Smaller split of the right sign, and wrong decisions, where Q or QB sits
* on the wrong side of mid-supply
let split_min_mv = split_pos_mv
if -split_neg_mv < split_min_mv
  let split_min_mv = -split_neg_mv
end
let errors = (q_pos_v lt half) + (qb_pos_v gt half) + (q_neg_v gt half) + (qb_neg_v lt half)

print split_pos_mv
print split_neg_mv
print q_pos_v
print q_neg_v
print vbn_v
print split_min_mv
print errors
.endc

.end
