* Trim DAC with common-mode sink and half-step cell
.subckt trimdac T4 T3 T2 T1 T0 CAL OUTP OUTN VBU VBS VBC VDD VSS

* binary-weighted units of IREF/24, w 1 l 4 each, in strong inversion
* The area holds the 15 to 16 carry within about 0.15 LSB at one sigma.
XU4_1 D4 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU4_2 D4 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU4_3 D4 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU4_4 D4 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU4_5 D4 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU4_6 D4 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU4_7 D4 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU4_8 D4 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU3_1 D3 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU3_2 D3 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU3_3 D3 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU3_4 D3 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU2_1 D2 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU2_2 D2 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU1_1 D1 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 nf=2 l=4 ad=0.29 as=0.58 pd=2.58 ps=5.16
XU0 D0 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH DH VBU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy units, off, steered opposite to their bits
* Both outputs then carry the same drain capacitance at every code. Without
* them the latch's kickback at the strobe split unequally between the outputs
* and added a code-dependent offset, 10 % of the trim at the end codes.
* The dummies need no unit granularity, so each bit has a few long fingers,
* sized so that its dummy node carries the capacitance of its unit node with
* the wiring of both included.
XV4_1 E4 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 ad=1.015 as=2.03 pd=7.29 ps=14.58
XV4_2 E4 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 ad=1.015 as=1.015 pd=7.29 ps=7.29
XV4_3 E4 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 ad=1.015 as=1.015 pd=7.29 ps=7.29
XV4_4 E4 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 ad=1.015 as=2.03 pd=7.29 ps=14.58
XV3_1 E3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=0.725 as=1.45 pd=5.29 ps=10.58
XV3_2 E3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=4 ad=0.725 as=1.45 pd=5.29 ps=10.58
XV2_1 E2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.29 as=0.58 pd=2.29 ps=4.58
XV2_2 E2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.29 as=0.58 pd=2.29 ps=4.58
XV1_1 E1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
XV1_2 E1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.145 as=0.29 pd=1.29 ps=2.58
XV0 E0 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVH_1 EH VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.29 as=0.58 pd=2.29 ps=4.58
XVH_2 EH VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.29 as=0.58 pd=2.29 ps=4.58

* steering by code alone, a set bit sends its units to OUTP
* The units and sinks run all the time. Outside the window the held outputs
* take their current, so no unit or sink ever leaves saturation and VBU and VBS
* are never kicked when the window opens.
XS4P OUTP T4B D4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4N OUTN T4 D4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3P OUTP T3B D3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3N OUTN T3 D3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P OUTP T2B D2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2N OUTN T2 D2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1P OUTP T1B D1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1N OUTN T1 D1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS0P OUTP T0B D0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS0N OUTN T0 D0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XR4P OUTP T4 E4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4N OUTN T4B E4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3P OUTP T3 E3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3N OUTN T3B E3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2P OUTP T2 E2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2N OUTN T2B E2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1P OUTP T1 E1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1N OUTN T1B E1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR0P OUTP T0 E0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR0N OUTN T0B E0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* half-step cell, one unit into OUTN during calibration and to VSS otherwise
XSH OUTN CALB DH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD VSS CAL DH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRHP OUTP CALB EH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* common-mode sinks, 31 sink units (15.5 DAC units) a side, behind a cascode
* They take back the units' common-mode current, so each load keeps 20 % of its side.
* Each finger is 7.75 um wide, in the bin of the bias block's w 8 reference
* fingers, because a narrower finger would mirror a different current. The
* cascode at the tail cascode's current density keeps the sink drains and
* their wiring off the outputs.
XKP1 KP VBS VSS VSS sky130_fd_pr__nfet_01v8 w=7.75 l=4 ad=2.2475 as=2.2475 pd=16.08 ps=16.08
XKP2 KP VBS VSS VSS sky130_fd_pr__nfet_01v8 w=7.75 l=4 ad=2.2475 as=2.2475 pd=16.08 ps=16.08
XKP3 KP VBS VSS VSS sky130_fd_pr__nfet_01v8 w=7.75 l=4 ad=2.2475 as=2.2475 pd=16.08 ps=16.08
XKP4 KP VBS VSS VSS sky130_fd_pr__nfet_01v8 w=7.75 l=4 ad=2.2475 as=2.2475 pd=16.08 ps=16.08
XKN1 KN VBS VSS VSS sky130_fd_pr__nfet_01v8 w=7.75 l=4 ad=2.2475 as=2.2475 pd=16.08 ps=16.08
XKN2 KN VBS VSS VSS sky130_fd_pr__nfet_01v8 w=7.75 l=4 ad=2.2475 as=2.2475 pd=16.08 ps=16.08
XKN3 KN VBS VSS VSS sky130_fd_pr__nfet_01v8 w=7.75 l=4 ad=2.2475 as=2.2475 pd=16.08 ps=16.08
XKN4 KN VBS VSS VSS sky130_fd_pr__nfet_01v8 w=7.75 l=4 ad=2.2475 as=2.2475 pd=16.08 ps=16.08
XKCP OUTP VBC KP VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18
XKCN OUTN VBC KN VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18

* bit complements
XI4N T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI4P T4B T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI3N T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3P T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2N T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1N T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1P T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI0N T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI0P T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XICN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XICP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends trimdac
