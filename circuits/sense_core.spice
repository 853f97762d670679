* Sense core
.subckt sense_core INP INN T4 T3 T2 T1 T0 CAL EN EN_B LCLK VBN VBC VBP VBU VBS Q QB VDD VSS
XPRE INP INN OUTP OUTN EN EN_B VBN VBC VBP VDD VSS preamp
XDAC T4 T3 T2 T1 T0 CAL EN OUTP OUTN VBU VBS VDD VSS trimdac
XLAT OUTP OUTN LCLK Q QB VDD VSS latch
.ends sense_core
