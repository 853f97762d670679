* Bias generator with output replica
.subckt bias IREF VBN VBC VBP VBU VBS VOP VDD VSS

* core mirror, aux units
* The cascodes have their gates at VSS, so both mirror devices sit at VDD minus
* one VSG and the branch currents do not drift apart with VDD.
XMP1 p1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ aux unit, I_T
XMP1C VBN VSS p1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBP diode through its cascode, I_T
XMP2C VBP VSS p2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core reference, tail units
* XMN1 is cascoded at VBC, so its drain sits at the tail's drain level and a
* VBN unit in the preamplifier carries I_T without a channel-length error.
XMN1C VBN VBC n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit at I_T, the tail cascode's density
XMN1 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair L and current per width

* degenerated side, K = 4
XMN2A VBP VBN deg VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four reference units
XMN2B VBP VBN deg VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2C VBP VBN deg VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2D VBP VBN deg VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 deg VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18.8 $ about 20 kOhm, I_T = 5 uA at tt

* start-up
* The pull-up takes its source from VBP, so it is off once the core runs and the
* start-up path draws no current.
XMSU kick VBN VBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, off when VBP is below VBN plus a threshold
XMSD kick VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSTART VBP kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up device, pulls VBP down while VBN is low

* feed the VBC diode
XMB1 b1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four aux units in series, about I_T/4
XMB2 b2 VBP b1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 b3 VBP b2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 VBC VBP b3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set VBC over a resistor foot
* The foot drop follows I_T times a res_high_po value, so it tracks the tail
* overdrive. It puts the tail drain 150 to 240 mV above VDSAT at the corners.
XMC1 VBC VBC c1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four cascode units in series at I_T/4, the cascode's VGS
XMC2 c1 VBC c2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3 c2 VBC c3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4 c3 VBC foot VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 foot VSS VSS sky130_fd_pr__res_high_po w=0.35 l=380 $ about 380 kOhm, foot near 0.41 V at tt

* replica of one preamplifier half at half width
XMR1 r1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load switch, half width, held on
XMR2 VOP VOP r1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ half a load at I_T
XMR3 VOP VDD vcs VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair unit at I_T, gate at the precharged input level
XMR4 vcs VBC r2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail cascode unit
XMR5 r2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit

* sink IREF
XMI01 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 48 sink units, IREF/48 each
XMI02 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI03 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI04 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI05 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI06 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI07 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI08 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI09 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI10 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI11 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI12 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI13 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI14 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI15 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI16 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI17 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI18 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI19 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI20 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI21 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI22 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI23 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMI24 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XR3 IREF VBS VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ ripple filter, no DC current

* mirror IREF/8 into VBU
* Six sink units rather than four, because the DAC gates hold about 1 pF on VBU
* and IREF/12 could not pull it down within 1 us of a fast supply ramp.
XMU1 VBU VBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ six sink units
XMU2 VBU VBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMU3 VBU VBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMU4 VBU VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ three DAC units, IREF/24 each
XMU5 VBU VBU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold the biases against supply ripple
* VOP is held to 1.8 pF because 4 pF delayed its settling past 1 us at ss_cold.
* The output reset (2 x 60 fF x 0.2 V) then steps it by about 13 mV.
XC1 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
XC2 VBU VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, the DAC gates add about 1 pF
XC3 VOP VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
XC5 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
XC6 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
XC7 VBS VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, the sink gates add about 3 pF

.ends bias
