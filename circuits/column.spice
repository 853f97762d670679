* Sixteen-cell column
.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B VDD VSS

* cells
x0 BL BLB WL0 VDD VSS bitcell
x1 BL BLB WL1 VDD VSS bitcell
x2 BL BLB WL2 VDD VSS bitcell
x3 BL BLB WL3 VDD VSS bitcell
x4 BL BLB WL4 VDD VSS bitcell
x5 BL BLB WL5 VDD VSS bitcell
x6 BL BLB WL6 VDD VSS bitcell
x7 BL BLB WL7 VDD VSS bitcell
x8 BL BLB WL8 VDD VSS bitcell
x9 BL BLB WL9 VDD VSS bitcell
x10 BL BLB WL10 VDD VSS bitcell
x11 BL BLB WL11 VDD VSS bitcell
x12 BL BLB WL12 VDD VSS bitcell
x13 BL BLB WL13 VDD VSS bitcell
x14 BL BLB WL14 VDD VSS bitcell
x15 BL BLB WL15 VDD VSS bitcell

* precharge
xpre BL BLB PRE_B VDD precharge

* Estimated bitline wire, 16 rows at a 2.4 um pitch plus 10 um to the mux,
* 50 um of met2 at about 0.2 fF/um with coupling to the neighbours.
CBL BL VSS 10f
CBLB BLB VSS 10f

.ends column
