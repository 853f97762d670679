# Read path top level writer
# Types out read_path.spice, whose sixteen rows and columns repeat.
# Run from this folder: tclsh read_path.tcl

set rows 16
set columns 16
set out [open read_path.spice w]

proc emit {line} { puts $::out $line }
proc range {count} { set items {}; for {set i 0} {$i < $count} {incr i} { lappend items $i }; return $items }

# header
emit "* Read path top level"
emit "* Written by circuits/read_path.tcl, edit that script instead."
set ports [concat [lmap r [range $rows] {string cat WL_IN $r}] PRE_B [lmap c [range $columns] {string cat SEL $c}] \
    WE D SAE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL CAL_REL CAL_FIRE IREF Q VDD VSS]
emit ".subckt read_path [join $ports { }]"

# wordline drivers
emit "\n* wordline drivers"
foreach r [range $rows] { emit "xwl$r WL_IN$r WL$r VDD VSS wldrv" }

# control drivers
emit "\n* control drivers"
emit "xdpre PRE_B pre_bi pre_unused VDD VSS ctldrv"
emit "* Estimated pre_b line, 74 um of met1 across the 16 precharge blocks."
emit "CPRE pre_bi VSS 15f"
# Inner nets differ from the ports by more than case, because ngspice folds
# names to lower case and would tie each buffer's output back to its input.
foreach c [range $columns] { emit "xdsel$c SEL$c mux_sel$c mux_sel_b$c VDD VSS ctldrv" }
emit "xdwe WE we_i we_unused VDD VSS ctldrv"
emit "xdd D d_i d_unused VDD VSS ctldrv"

# logic output buffers
emit "\n* logic output buffers"
foreach b {4 3 2 1 0} { emit "xdt$b TRIM$b t$b t${b}_unused VDD VSS ctldrv" }
emit "xdcal CAL cal_i cal_unused VDD VSS ctldrv"
emit "xdrel CAL_REL rel_i rel_unused VDD VSS ctldrv"
emit "xdfire CAL_FIRE fire_i fire_unused VDD VSS ctldrv"

# columns and mux
set wordlines [join [lmap r [range $rows] {string cat WL $r}] { }]
emit "\n* columns, column 0 is the accessed one and 1 to 15 are its loads"
foreach c [range $columns] { emit "xc$c bl$c blb$c $wordlines pre_bi VDD VSS column" }
emit "\n* column mux"
foreach c [range $columns] { emit "xm$c bl$c blb$c mux_sel$c mux_sel_b$c DL DLB VDD VSS colmux" }

# data line and sense amplifier
emit "\n* data line"
emit "* Estimated wire, 16 columns at a 4.6 um pitch, 74 um of met2 at about 0.2 fF/um."
emit "CDL DL VSS 15f"
emit "CDLB DLB VSS 15f"
emit "xwr d_i we_i DL DLB VDD VSS wrdrv"
emit "xcs cal_i rel_i pre_en pre_en_b pre_bi DL DLB VDD VSS calsw"
emit "\n* sense amplifier"
emit "xbias IREF vbn vbc vbp vbu vbs vop VDD VSS bias"
emit "xtimer SAE fire_i pre_en pre_en_b en lclk vbn VDD VSS sense_timer"
emit "xsc DL DLB t4 t3 t2 t1 t0 cal_i pre_en pre_en_b en lclk vbn vbc vbp vbu vbs vop Q qb VDD VSS sense_core"
emit ".ends read_path"
close $out
