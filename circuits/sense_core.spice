* Sense core
.subckt sense_core INP INN T4 T3 T2 T1 T0 CAL PRE_EN PRE_EN_B EN LCLK VBN VBC VBP VBU VBS VOP Q QB VDD VSS
XPRE INP INN OUTP OUTN PRE_EN PRE_EN_B EN VBN VBC VBP VOP VDD VSS preamp
XDAC T4 T3 T2 T1 T0 CAL OUTP OUTN VBU VBS VBC VDD VSS trimdac
XLAT OUTP OUTN LCLK VBN Q QB VDD VSS latch
.ends sense_core
