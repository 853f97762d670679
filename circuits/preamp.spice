* Preamplifier with auxiliary sources
.subckt preamp INP INN OUTP OUTN PRE_EN PRE_EN_B EN VBN VBC VBP VOP VDD VSS

* input pair, five w 2 segments a side at 10 uA each
* Same L and current per width as the bias core's reference device, so gm follows 1/R.
XMP1 OUTN INP S VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMP2 OUTN INP S VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMP3 OUTN INP S VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMP4 OUTN INP S VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMP5 OUTN INP S VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMN1 OUTP INN S VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMN2 OUTP INN S VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMN3 OUTP INN S VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMN4 OUTP INN S VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMN5 OUTP INN S VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16

* cascode, 100 uA
XMC1 S VBC M VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMC2 S VBC M VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMC3 S VBC M VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMC4 S VBC M VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMC5 S VBC M VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMC6 S VBC M VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMC7 S VBC M VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMC8 S VBC M VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMC9 S VBC M VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMC10 S VBC M VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=0.5 ad=0.29 as=0.58 pd=2.58 ps=5.16

* tail switch, between cascode and tail so the tail rests with its drain at VSS
XMEN M PRE_EN T VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, twenty core units
XMT1 T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT2 T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT3 T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT4 T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT5 T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT6 T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT7 T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT8 T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT9 T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMT10 T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 nf=2 l=1 ad=0.29 as=0.58 pd=2.58 ps=5.16

* diode loads, 10 uA a side, opened at the source between windows
* The drop of about 0.49 V stays well under the pair's body-raised threshold with
* inputs at VDD. The width splits the headroom between the pair at sf_cold and the
* auxiliary sources at the hot corners.
XL1 OUTN OUTN LN VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 nf=2 l=0.35 ad=0.5075 as=1.015 pd=4.08 ps=8.16
XL2 OUTP OUTP LP VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 nf=2 l=0.35 ad=0.5075 as=1.015 pd=4.08 ps=8.16
XLS1 LN PRE_EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS2 LP PRE_EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* auxiliary sources, eight core units (40 uA) a side, 80 % of the side
XAN1 AN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XAN2 AN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XAN3 AN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XAN4 AN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XAP1 AP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XAP2 AP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XAP3 AP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
XAP4 AP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 nf=2 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16

* auxiliary enables at the drains, so their drop does not move the current
XSA1 OUTN PRE_EN_B AN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA2 OUTP PRE_EN_B AP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold the outputs at VOP until the loads turn on
* The tail is then already on, and the charge that the drain switches dump
* into the outputs goes to the VOP capacitor. The holds open with the loads,
* so only the equalizer switches at EN and its charge lands equally on both
* outputs. Low-threshold devices, because at 1.62 V and -40 C VOP sits within a
* threshold of both rails and a plain transmission gate stays off.
XHN OUTN LOADS_ON VOP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHP OUTP LOADS_ON VOP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLON LOADS_ON PRE_EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLOP LOADS_ON PRE_EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* equalize the outputs until EN
* Before EN the DAC's differential current flows through this switch, and the
* drop across it is a head start that the input does not get, since the lines
* move only as the window opens. W 1 made the step at the strobe 2.35 mV on the
* drawn core against 1.85 mV in a DC analysis; W 4 cuts the head start by
* about 3.5 and gives 1.95 mV. Two halves in opposite directions load both
* outputs alike.
XEQ1 OUTP EN OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEQ2 OUTN EN OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cancel the charge that the tail and auxiliary sources put on their bias nets
* The tail drain rising at turn-on lifts VBN by about 9 fC and the auxiliary
* drains falling pull VBP down by about 5 fC. Equal and opposite steps from the
* enables keep both within a few mV, so the window opens on the settled currents.
XCN VBN PRE_EN_B sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
XCP VBP PRE_EN sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
.ends preamp
