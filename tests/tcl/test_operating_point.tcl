# Operating point comparison tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root benches lib corebench.tcl]

# a point with given load currents, output levels and one source margin
proc point {load_p load_n outp outn {unit_vds 0.45}} {
    set values [dict create load_p_ua $load_p load_n_ua $load_n outp_v $outp outn_v $outn \
        vbp_v 0.67 vbu_v 0.57 vop_v 1.30 vbn_v 0.80 vbc_v 1.27 tail_ua 10e-6]
    foreach source {pair_p pair_n tail cascode aux_p aux_n unit sink sink_cascode} {
        dict set values ${source}_vds 0.40
        dict set values ${source}_vdsat 0.20
    }
    dict set values unit_vds $unit_vds
    return $values
}

# the load off by a known fraction, on either side
set settled [point -10e-6 -10e-6 1.33 1.33]
set rows [corebench::op_rows [point -12e-6 -10e-6 1.33 1.33] $settled]
harness::near "load 20 % high on OUTP" [dict get $rows load_dev_pct] 20.0 1e-9
set rows [corebench::op_rows [point -10e-6 -5e-6 1.33 1.33] $settled]
harness::near "load halved on OUTN" [dict get $rows load_dev_pct] 50.0 1e-9
set rows [corebench::op_rows [point -5e-6 -12e-6 1.33 1.33] $settled]
harness::near "worst load taken over both sides" [dict get $rows load_dev_pct] 50.0 1e-9

# common mode in mV, sign dropped
set rows [corebench::op_rows [point -10e-6 -10e-6 1.36 1.34] $settled]
harness::near "common mode 20 mV high" [dict get $rows cm_dev_mv] 20.0 1e-9
set rows [corebench::op_rows [point -10e-6 -10e-6 1.30 1.32] $settled]
harness::near "common mode 20 mV low" [dict get $rows cm_dev_mv] 20.0 1e-9

# smallest saturation margin, from a p-type source with signed values
set strobe [point -10e-6 -10e-6 1.33 1.33 -0.26]
dict set strobe unit_vdsat -0.21
set rows [corebench::op_rows $strobe $settled]
harness::near "smallest margin from the DAC unit" [dict get $rows sat_margin_mv] 50.0 1e-9
harness::near "other margins kept" [dict get [dict get $rows margins] tail] 200.0 1e-9

# missing or garbled values fail
harness::raises "refuse a missing load" {corebench::op_rows [dict remove [point -10e-6 -10e-6 1.33 1.33] load_p_ua] $settled} {load_p_ua}
harness::raises "refuse a garbled level" {corebench::op_rows [dict replace [point -10e-6 -10e-6 1.33 1.33] outn_v nan] $settled} {outn_v}
harness::raises "refuse a dead settled load" {corebench::op_rows $settled [point 0 -10e-6 1.33 1.33]} {carries no current}

harness::finish
