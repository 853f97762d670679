* Trim DAC with common-mode sink and half-step cell
.subckt trimdac T4 T3 T2 T1 T0 CAL EN OUTP OUTN VBU VBS VDD VSS

* binary-weighted units, sources at VDD, one VBU unit (W 1, L 1) is IREF/30, small to keep the outputs fast
* No enable on the units. Outside the window the outputs float to VDD and the
* units carry no current, so their drains always follow the outputs and never
* dump charge into them at turn-on.
XU4 D4 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=16 ad=2.32 as=2.61 pd=20.64 ps=21.22
XU3 D3 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=10.9
XU2 D2 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=5.74
XU1 D1 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=3.16
XU0 D0 VBU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH DH VBU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy units, off, steered opposite to their bits
* Each output then carries the same drain capacitance at every code, because
* a code-dependent capacitance turned the common-mode slew into an offset of
* several steps at read timing.
XV4 E4 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=16 ad=2.32 as=2.61 pd=20.64 ps=21.22
XV3 E3 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=10.9
XV2 E2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=5.74
XV1 E1 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=3.16
XV0 E0 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVH EH VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering by code alone, a set bit sends its units to OUTP
* Switch widths follow the bit weights, so every drain node has the same time constant.
XS4P OUTP T4B D4 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XS4N OUTN T4 D4 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XS3P OUTP T3B D3 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XS3N OUTN T3 D3 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XS2P OUTP T2B D2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XS2N OUTN T2 D2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XS1P OUTP T1B D1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS1N OUTN T1 D1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS0P OUTP T0B D0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS0N OUTN T0 D0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XR4P OUTP T4 E4 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XR4N OUTN T4B E4 VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XR3P OUTP T3 E3 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XR3N OUTN T3B E3 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XR2P OUTP T2 E2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XR2N OUTN T2B E2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XR1P OUTP T1 E1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR1N OUTN T1B E1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR0P OUTP T0 E0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR0N OUTN T0B E0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* half-step cell, one unit into OUTN during calibration only
XSHN OUTN CALB DH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRHP OUTP CALB EH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* common-mode sinks, 15.5 DAC units (5.17 uA) a side, switched at the drain
* Ten VBS units (IREF/20 each) and one at three times the length.
XKP KP VBS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 nf=10 ad=0.725 as=0.87 pd=7.9 ps=8.48
XKPH KP VBS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKN KN VBS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 nf=10 ad=0.725 as=0.87 pd=7.9 ps=8.48
XKNH KN VBS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSKP OUTP EN KP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSKN OUTN EN KN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit complements
XI4N T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4P T4B T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI0N T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI0P T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XICN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XICP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends trimdac
