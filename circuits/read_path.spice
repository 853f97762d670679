* Read path top level
* Written by circuits/read_path.tcl, edit that script instead.
.subckt read_path WL_IN0 WL_IN1 WL_IN2 WL_IN3 WL_IN4 WL_IN5 WL_IN6 WL_IN7 WL_IN8 WL_IN9 WL_IN10 WL_IN11 WL_IN12 WL_IN13 WL_IN14 WL_IN15 PRE_B SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 WE D SAE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL CAL_REL CAL_FIRE IREF Q VDD VSS

* wordline drivers
xwl0 WL_IN0 WL0 VDD VSS wldrv
xwl1 WL_IN1 WL1 VDD VSS wldrv
xwl2 WL_IN2 WL2 VDD VSS wldrv
xwl3 WL_IN3 WL3 VDD VSS wldrv
xwl4 WL_IN4 WL4 VDD VSS wldrv
xwl5 WL_IN5 WL5 VDD VSS wldrv
xwl6 WL_IN6 WL6 VDD VSS wldrv
xwl7 WL_IN7 WL7 VDD VSS wldrv
xwl8 WL_IN8 WL8 VDD VSS wldrv
xwl9 WL_IN9 WL9 VDD VSS wldrv
xwl10 WL_IN10 WL10 VDD VSS wldrv
xwl11 WL_IN11 WL11 VDD VSS wldrv
xwl12 WL_IN12 WL12 VDD VSS wldrv
xwl13 WL_IN13 WL13 VDD VSS wldrv
xwl14 WL_IN14 WL14 VDD VSS wldrv
xwl15 WL_IN15 WL15 VDD VSS wldrv

* control drivers
xdpre PRE_B pre_bi pre_unused VDD VSS ctldrv
* Estimated pre_b line, 74 um of met1 across the 16 precharge blocks.
CPRE pre_bi VSS 15f
xdsel0 SEL0 mux_sel0 mux_sel_b0 VDD VSS ctldrv
xdsel1 SEL1 mux_sel1 mux_sel_b1 VDD VSS ctldrv
xdsel2 SEL2 mux_sel2 mux_sel_b2 VDD VSS ctldrv
xdsel3 SEL3 mux_sel3 mux_sel_b3 VDD VSS ctldrv
xdsel4 SEL4 mux_sel4 mux_sel_b4 VDD VSS ctldrv
xdsel5 SEL5 mux_sel5 mux_sel_b5 VDD VSS ctldrv
xdsel6 SEL6 mux_sel6 mux_sel_b6 VDD VSS ctldrv
xdsel7 SEL7 mux_sel7 mux_sel_b7 VDD VSS ctldrv
xdsel8 SEL8 mux_sel8 mux_sel_b8 VDD VSS ctldrv
xdsel9 SEL9 mux_sel9 mux_sel_b9 VDD VSS ctldrv
xdsel10 SEL10 mux_sel10 mux_sel_b10 VDD VSS ctldrv
xdsel11 SEL11 mux_sel11 mux_sel_b11 VDD VSS ctldrv
xdsel12 SEL12 mux_sel12 mux_sel_b12 VDD VSS ctldrv
xdsel13 SEL13 mux_sel13 mux_sel_b13 VDD VSS ctldrv
xdsel14 SEL14 mux_sel14 mux_sel_b14 VDD VSS ctldrv
xdsel15 SEL15 mux_sel15 mux_sel_b15 VDD VSS ctldrv
xdwe WE we_i we_unused VDD VSS ctldrv
xdd D d_i d_unused VDD VSS ctldrv

* logic output buffers
xdt4 TRIM4 t4 t4_unused VDD VSS ctldrv
xdt3 TRIM3 t3 t3_unused VDD VSS ctldrv
xdt2 TRIM2 t2 t2_unused VDD VSS ctldrv
xdt1 TRIM1 t1 t1_unused VDD VSS ctldrv
xdt0 TRIM0 t0 t0_unused VDD VSS ctldrv
xdcal CAL cal_i cal_unused VDD VSS ctldrv
xdrel CAL_REL rel_i rel_unused VDD VSS ctldrv
xdfire CAL_FIRE fire_i fire_unused VDD VSS ctldrv

* columns, column 0 is the accessed one and 1 to 15 are its loads
xc0 bl0 blb0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc1 bl1 blb1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc2 bl2 blb2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc3 bl3 blb3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc4 bl4 blb4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc5 bl5 blb5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc6 bl6 blb6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc7 bl7 blb7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc8 bl8 blb8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc9 bl9 blb9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc10 bl10 blb10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc11 bl11 blb11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc12 bl12 blb12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc13 bl13 blb13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc14 bl14 blb14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column
xc15 bl15 blb15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 pre_bi VDD VSS column

* column mux
xm0 bl0 blb0 mux_sel0 mux_sel_b0 DL DLB VDD VSS colmux
xm1 bl1 blb1 mux_sel1 mux_sel_b1 DL DLB VDD VSS colmux
xm2 bl2 blb2 mux_sel2 mux_sel_b2 DL DLB VDD VSS colmux
xm3 bl3 blb3 mux_sel3 mux_sel_b3 DL DLB VDD VSS colmux
xm4 bl4 blb4 mux_sel4 mux_sel_b4 DL DLB VDD VSS colmux
xm5 bl5 blb5 mux_sel5 mux_sel_b5 DL DLB VDD VSS colmux
xm6 bl6 blb6 mux_sel6 mux_sel_b6 DL DLB VDD VSS colmux
xm7 bl7 blb7 mux_sel7 mux_sel_b7 DL DLB VDD VSS colmux
xm8 bl8 blb8 mux_sel8 mux_sel_b8 DL DLB VDD VSS colmux
xm9 bl9 blb9 mux_sel9 mux_sel_b9 DL DLB VDD VSS colmux
xm10 bl10 blb10 mux_sel10 mux_sel_b10 DL DLB VDD VSS colmux
xm11 bl11 blb11 mux_sel11 mux_sel_b11 DL DLB VDD VSS colmux
xm12 bl12 blb12 mux_sel12 mux_sel_b12 DL DLB VDD VSS colmux
xm13 bl13 blb13 mux_sel13 mux_sel_b13 DL DLB VDD VSS colmux
xm14 bl14 blb14 mux_sel14 mux_sel_b14 DL DLB VDD VSS colmux
xm15 bl15 blb15 mux_sel15 mux_sel_b15 DL DLB VDD VSS colmux

* data line
* Estimated wire, 16 columns at a 4.6 um pitch, 74 um of met2 at about 0.2 fF/um.
CDL DL VSS 15f
CDLB DLB VSS 15f
xwr d_i we_i DL DLB VDD VSS wrdrv
xcs cal_i rel_i pre_en pre_en_b pre_bi DL DLB VDD VSS calsw

* sense amplifier
xbias IREF vbn vbc vbp vbu vbs vop VDD VSS bias
xtimer SAE fire_i pre_en pre_en_b en lclk vbn VDD VSS sense_timer
xsc DL DLB t4 t3 t2 t1 t0 cal_i pre_en pre_en_b en lclk vbn vbc vbp vbu vbs vop Q qb VDD VSS sense_core
.ends read_path
