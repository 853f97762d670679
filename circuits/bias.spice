* Bias generator with output replica
.subckt bias IREF VBN VBC VBP VBU VBS VOP VDD VSS

* Every composite below is built as series levels of parallel units, and each level
* sits in its own well tied to its source (the NMOS levels in deep n-well). With
* shared wells the body effect of the upper levels moved a 3 x 3 VBP composite 12%
* away from an auxiliary unit, and the load current 25% with it.
* A level of N parallel units is one instance with m=N and mult=N. The kit scales
* each instance's mismatch by 1/sqrt(w l mult), so one draw stands for the sum of
* N independent units, and the block costs each core trial 39 devices instead of 117.

* core mirror, 2:1
* The mirror has its own net, because its ratio error reaches I_T about 2.3 times
* over, and at the auxiliary unit's gm/I a 3% I_T would take about 100 units a side.
* Long devices of 64 um^2 keep it to 1.2% of I_T within the gate drive of ss_cold.
* Larger ones load VBQ enough to delay start-up past 1 us.
XMQ1 VBN VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ two mirror units, I_T
XMQ2 VBQ VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one mirror unit, I_T/2 into the degenerated side

* core reference, VBN
* Thirty-six pair units, six levels of six, at the pair's L and current per width, so
* gm_pair still follows 1/R. They are still the largest term, 1.5% of I_T.
XMN1K VBN VBC n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit at I_T, so the reference sits at the tail's drain level
XMN1A n1 VBN n1s_1 n1s_1 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6
XMN1B n1s_1 VBN n1s_2 n1s_2 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6
XMN1C n1s_2 VBN n1s_3 n1s_3 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6
XMN1D n1s_3 VBN n1s_4 n1s_4 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6
XMN1E n1s_4 VBN n1s_5 n1s_5 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6
XMN1F n1s_5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6

* degenerated side, K = 4 at I_T/2
* Half the current with K = 4 puts 0.16 V across the resistor instead of 0.1 V, and
* the step follows the corners as closely as it did with K = 4 at I_T.
XMN2A VBQ VBN n2_1 n2_1 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ two levels of eight units, W/L four units
XMN2B n2_1 VBN deg deg sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XR1 deg VSS VSS sky130_fd_pr__res_high_po w=0.69 l=140.3 $ about 66 kOhm, I_T = 5 uA at tt, 97 um^2 for 0.3% of I_T

* VBP, from a VBN copy at I_T
* The VBP diode has a branch of its own, fed by a copy of the reference, so the
* tail-to-auxiliary ratio sees only this copy and the diode, not the core mirror.
* The copy is four levels of four with a fifth unit in its top level, so it carries
* about 5% more than I_T. The composites have less output conductance than the tail
* and auxiliary units, and equal composites left the load about 18% high at tt.
* The copy is not grown with the reference. Built like the 6 x 6 reference, it
* carried less against the tail unit at the hot corners than at the cold ones, and
* the VOP error grew at one end for every ratio tried. Its mismatch moves the
* loads, not I_T.
XMN3K VBP VBC n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode unit at I_T
XMN3A n3 VBN n3s_1 n3s_1 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5
XMN3B n3s_1 VBN n3s_2 n3s_2 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMN3C n3s_2 VBN n3s_3 n3s_3 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XMN3D n3s_3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4

* The cascode's gate at VSS holds the diode's drain one VSG below VDD, near the
* auxiliary sources' own drain level.
XMP3K VBP VSS p3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ auxiliary unit as cascode
XMP3A p3 VBP p3s_1 p3s_1 sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4 $ sixteen auxiliary units, four levels of four
XMP3B p3s_1 VBP p3s_2 p3s_2 sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMP3C p3s_2 VBP p3s_3 p3s_3 sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMP3D p3s_3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4

* start-up
* The start-up compares the current that VBN sets in a reference unit with a
* fixed fraction of IREF, so it fires whenever the core carries too little,
* whatever level the charge left on the bias capacitors holds VBN at. It acts
* while idle is high and draws about 0.2 uA once the core runs.
XMSR sref IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ IREF/96, about 0.1 uA, the threshold
XMSQ sref sref VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small gates, so 0.1 uA pulls sref down soon after a fast ramp
XMSK idle sref VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the threshold into idle
XMSN idle VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about I_T/9, several times the threshold once the core runs, so idle rests near VSS
XCS idle VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF, lifts idle with a fast ramp before IREF has charged its mirror gates
XMSTART VBQ idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls VBQ down while idle is high, so the mirror charges VBN
* VBC's feed is I_T/8 into about 0.3 pF, which took most of 1 us to charge after
* a fast ramp, and the VBN reference and the VOP replica conduct only through
* their cascodes. The follower lifts VBC to about idle less a threshold, below
* VBC's level at every corner, and is off once idle falls.
XMSC VDD idle VBC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower onto VBC while idle is high

* feed the VBC diode
* Taken from VBQ, not VBP, because the VBP branch needs VBC to conduct and the two
* would hold each other off.
XMB1 VBC VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about I_T/8

* set VBC over a resistor foot
* The foot drop follows I_T times a res_high_po value, so it tracks the tail
* overdrive. VBC sits about 110 mV above its old level, where the tail unit's
* drain voltage and the wider VBN copy bring the load back near 10 uA at tt.
XMC1 VBC VBC c1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four cascode units in series at I_T/8
XMC2 c1 VBC c2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3 c2 VBC c3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4 c3 VBC foot VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 foot VSS VSS sky130_fd_pr__res_high_po w=0.35 l=904 $ about 840 kOhm

* load replica at I_T/2
* Half of one load finger, two fingers in series, at the loads' current density.
* A quarter took more than 1 us to pull VOP and its capacitor down after a fast ramp.
XMR1 r1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load switch at an eighth of its W/L, held on
XMR2A VOP VOP r2s_1 r2s_1 sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ two lvt load fingers in series
XMR2B r2s_1 VOP r1 r1 sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XMR3 VOP VDD vcs VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair unit's VGS at half its current, for VCS
XMR4 vcs VBC r2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail cascode at half its current
XMR5A r2 VBN r5s_1 r5s_1 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two tail units in series, I_T/2
XMR5B r5s_1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink IREF
XMI1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=6 m=6 $ six long fingers, IREF/6 each, in the w >= 7 bin
* The sink drains move VBS as VBC rises at start-up, and the sink mirror must come
* within 5 %, about 1.5 mV of VBS at the cold corners. Near 46 kOhm this filter
* held VBS off its level until 1.12 us after a 10 ns ramp at ss_cold.
XR3 IREF VBS VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ ripple filter, no DC current, about 11 kOhm, 25 ns with the sink gates

* mirror IREF/3 into VBU
* The DAC gates hold about 1 pF on VBU, which a fast supply ramp lifts to VDD.
* Two sink fingers pull it down. With one, the bias came within 5 % only 1.11 us
* after a 10 ns ramp at ss_cold, VOP last.
XMU1 VBU VBS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ two sink fingers
XMU2 VBU VBU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8 $ eight DAC units, IREF/24 each

* hold the biases against supply ripple
* VOP is held to 1.8 pF because 4 pF delayed its settling past 1 us at ss_cold.
* The output reset (2 x 60 fF x 0.2 V) then steps it by about 13 mV.
XC1 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
XC2 VBU VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, the DAC gates add about 1 pF
XC3 VOP VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF
* VBN's capacitor is 0.65 pF, because 0.8 pF with the 6 x 6 reference put start-up
* at fs_hot past 1 us. VBN then holds about 1.0 pF at 100 MHz, gates included.
XC5 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF
XC6 VBC VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
XC7 VBS VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, the sink gates add about 3 pF

.ends bias
