* Preamplifier with auxiliary sources
.subckt preamp INP INN OUTP OUTN EN EN_B VBN VBC VBP VDD VSS

* input pair, 50 uA a side, gm about 0.56 mS for a 1.8 mV trim step
XM1 OUTN INP S VSS sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XM2 OUTP INN S VSS sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* tail, 20 VBN units cascoded, switched between the two
* A switch at the top dumped the floating pair source into the discharged
* cascode node and threw both outputs down by 0.5 V at turn-on. At the bottom
* it left the tail nodes floating to arbitrary levels.
XMC S VBC M VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
XMEN M EN T VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMT T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38

* diode loads, 10 uA a side at low overdrive
* Drop stays about 0.35 V below the pair's body-raised threshold with inputs at VDD.
XL1 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XL2 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* auxiliary sources, 8 VBP units (W 4, L 1) of 5 uA a side
XA1 AN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=36.64 ps=45.8
XA2 AP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=36.64 ps=45.8

* auxiliary enables at the drains, so their drop does not move the current
* EN_B falls a few stages after EN rises, so the full pair current first
* pulls both outputs down from VDD.
XSA1 OUTN EN_B AN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA2 OUTP EN_B AP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output reset while the window is closed
* Without it the outputs drift back towards VDD only through the loads'
* subthreshold current, so each decision started where the last one left off.
XRS1 OUTN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRS2 OUTP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRSQ OUTP EN OUTN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends preamp
