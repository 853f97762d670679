* Wordline driver
.subckt wldrv IN WL VDD VSS

* Size the first stages for low fanout rather than low input load. A chain
* tapered by 3 from a minimum inverter swallows input pulses shorter than 30 ps.

* stage 1
XMN1 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* stage 2, fanout 2
XMN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36

* stage 3, fanout 2
XMN3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMP3 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=14.4 l=0.15 nf=2 ad=2.088 as=4.176 pd=14.98 ps=29.96

* stage 4, about 20 ps edges into the wordline
XMN4 WL n3 VSS VSS sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMP4 WL n3 VDD VDD sky130_fd_pr__pfet_01v8 w=28.8 l=0.15 nf=4 ad=4.176 as=6.264 pd=29.96 ps=44.94

* Estimated wordline wire, 16 columns at a 4.6 um pitch, 74 um of met1
* strapping the poly gates at about 0.2 fF/um.
CWL WL VSS 15f

.ends wldrv
