* Sense core input noise estimate

* This is an estimate. ngspice has no periodic noise analysis, so the
* preamplifier is taken at its DC point with the window held open, code 16,
* and the output noise is referred to the input through the DC gain. The
* latch samples the outputs well before they settle, when the output noise
* has grown faster than the signal gain, so the figure is a lower estimate.

Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* Reference current, 1.2 V over the resistor
Vreference reference 0 1.2
XRreference reference reference_meter 0 sky130_fd_pr__res_high_po w=0.35 l=119.5
Vreference_meter reference_meter 0 0
Freference bench iref Vreference_meter 1

* Inputs at the precharge level, differential drive on one side
Vdl dl 0 DC {vdd} AC 1
Vdlb dlb 0 {vdd}

* Window held open
Vpre_en pre_en 0 {vdd}
Vpre_en_b pre_en_b 0 0
Ven en 0 {vdd}
Vlclk lclk 0 0
Vcal cal 0 0
Vtrim4 trim4 0 {vdd}
Vtrim_low trim_low 0 0

Xbias iref vbn vbc vbp vbu vbs vop vdd 0 bias
Xcore dl dlb trim4 trim_low trim_low trim_low trim_low cal pre_en pre_en_b en lclk vbn vbc vbp vbu vbs vop q qb vdd 0 sense_core

.control
set sqrnoise
op
ac lin 1 1k 1k
let gain_dc = abs(v(xcore.outp) - v(xcore.outn))
set gain_value = $&gain_dc
noise v(xcore.outp, xcore.outn) Vdl dec 20 1k 20G
setplot noise2
let input_rms_uv = sqrt(onoise_total) / $gain_value * 1e6
echo "preamp_gain = $gain_value"
echo "input_noise_uv = $&input_rms_uv"
.endc
.end
