* Column mux
.subckt colmux BL BLB SEL SEL_B DL DLB VDD VSS

* nmos, passes the write low
XMN1 BL SEL DL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 BLB SEL DLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos, passes the read near vdd
XMP1 BL SEL_B DL VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMP2 BLB SEL_B DLB VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68

.ends colmux
