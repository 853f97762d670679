* StrongARM latch with SR output stage
.subckt latch INP INN CLK VBN Q QB VDD VSS

* clocked tail
XMT T CLK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input pair, about 4 mV sigma
* The preamplifier's gain at the strobe moves by about a third between -40 C and
* 125 C, and the latch's offset divided by it is the part that calibration
* cannot follow, so the pair is large. Low threshold, because at sf_cold the
* preamplifier's outputs sit near 0.8 V, where a plain pair took 1 ns to pull
* X1 and X2 down on the drawn core.
XMI1 X1 INP T VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2 X2 INN T VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail keeper, two halves of about 0.5 uA from VBN
* While CLK is low the input pair follows its gates onto the tail and this
* small sink settles it there within a few ns. Left to the pair's leakage alone
* the tail crept up for microseconds after each strobe, so the latch's offset
* followed the time since the last decision: a read after a long idle tripped
* about half a step away from calibration decisions 20 ns apart.
XMK1 T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK2 T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* regenerative pair
* Short channels, because the dac bench's trip searches come within 0.05 mV
* of balance and a long regenerative pair left the latch unresolved at
* ss_cold when LCLK fell. Low-threshold n devices, because LA and LB meet near
* 0.8 V at sf_cold, where plain ones regenerated over 2.5 ns on the drawn core
* (1.1 ns with these and the low-threshold input pair).
XMN1 LA LB X1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 LB LA X2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 LA LB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 LB LA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VDD while CLK is low
XMR1 LA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMR2 LB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMR3 X1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMR4 X2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* matched buffers on LA and LB
* The SR gates load LA and LB unequally, depending on the stored state, which
* gave a hysteresis of several mV. Equal inverters hide that state.
* Twice the minimum, with the SR stage below: on the drawn core, with about
* 13 fF of wiring on SA and SB and the bench's 5 fF on Q, a rising Q took
* 0.8 ns from LCLK at tt, the read bench's limit; at this size 0.65 ns.
XBAN SA LA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBAP SA LA VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XBBN SB LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBBP SB LB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* NOR SR stage, SA rises when INP is above INN and sets Q
XQN1 Q SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQP1 QP1 SB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XQP2 Q QB QP1 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XRN1 QB SA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRP1 RP1 SA VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XRP2 QB Q RP1 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
.ends latch
