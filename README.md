# Medlar-Sense

Medlar-Sense is a self-calibrating SRAM read path for the embedded data memory of an automotive microcontroller, built on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). One 16-cell column with fifteen load columns reaches a sense amplifier through a transmission-gate column mux. The sense amplifier is a low-gain preamplifier whose auxiliary PMOS sources carry 80 % of each side's current, followed by a StrongARM latch. A 5-bit current DAC unbalances the auxiliary sources, and a calibration controller sets its code at power-up by a binary search with the inputs shorted to the precharge level, so the input offset is trimmed below a few mV.

```
 wl_in[15:0] -> wldrv x16 -> WL[15:0] -----------------------------------+
 pre_b, sel[15:0], we, d -> ctldrv -> [precharge + 16 bit cells] x16 -- colmux x16 -- DL/DLB --+
                                       wrdrv --------------------------------------------------+
                                       calsw (cal or precharge) holds DL/DLB at VDD -----------+
                                                                                               |
 iref -> bias (constant-gm core, DAC unit and sink mirrors) -> VBN VBC VBP VBU VBS            v
 sae, cal_fire -> sense_timer -> EN, EN_B, LCLK ---------> sense_core = preamp + trimdac + latch -> q
 clk, rst_n, q, force, code -> sense_cal (SystemVerilog, run in ngspice by d_cosim) -> trim[4:0], cal, cal_fire, done
```

## Results

Every figure below comes from one whole sign-off run on the schematic (`signoff run signoff/read_path.toml`, commit 824e546, 2026-12-25), at the five corners of the specification with 20 mismatch samples for the offset rows and 5 for the supply rows. No layout is extracted yet and the real-number model does not exist yet, so no figure comes from either. The typical column gives the tt run (the worst tt sample for a mismatch row) and the worst column the worst run over every corner and sample.

| Row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| Wordline rise to latched data (t_read) | at most 3.0 ns | 2.18 ns | 3.12 ns | ss_cold | missed at ss_cold |
| Residual offset after calibration (offset_residual) | at most 4 mV | 11.5 mV | 36.7 mV | ff_hot sample 9 | missed |
| Read errors on a checkerboard (read_errors) | 0 | 0 | 0 | every corner | met |
| Bitline split at the strobe (read_split) | at most 60 mV | 53.6 mV | 57.2 mV | sf_cold | met |
| Offset shift under 100 mVpp, 200 MHz supply ripple (supply_ripple) | at most 3 mV | 2.11 mV | 4.50 mV | ff_hot sample 5 | missed at ff_hot |
| Offset shift, bitline common mode 150 mV low (bitline_cm) | at most 3 mV | 0.18 mV | 1.49 mV | ff_hot sample 3 | met |
| Calibration time (cal_time) | at most 40 cycles | 23 | 23 | every corner | met |
| Largest trim step (trim_step) | at most 2.0 mV | 1.77 mV | 2.74 mV | sf_cold | missed at sf_cold |
| Trim range, smaller direction (trim_range) | at least 25 mV | 27.2 mV | 23.5 mV | ss_cold | missed at ss_cold and fs_hot |
| Bias settled after the supply ramp (bias_startup) | at most 1 us | 0.12 us | 0.32 us | ss_cold, 1 us ramp | met |
| Checkerboard read at tt (read_typical) | 0 errors | 0 | | tt only | met |
| Supply current at 100 M reads/s (supply_current) | at most 150 uA | 131.9 uA | | tt only | met |
| Model against schematic (model_offset) | at most 1.5 mV | | | | model not built |
| Logic bench, reset test, stock flow (logic_bench, logic_reset, flow_*) | | | | | not built |
| Residual after a temperature change (project row) | at most 4 mV | 11.5 mV | 36.7 mV | ff_hot sample 9 | missed |
| Another column read after a write (project row) | 0 | 0 | 0 | every corner | met |
| Full-length read pulse and the read after it (project row) | 0 | 0 | 0 | every corner | met |
| Cells flipped without a write (project row) | 0 | 0 | 0 | every corner | met |
| Offset before trim (stretch, reported) | | 20.6 mV | 30.7 mV | ff_hot sample 6 | reported |

The verdict of that run, with `signoff/pending` applied, is `SIGNOFF OPEN`: every missed row above stands there with its figure and cause. The main cause is a design failure still open, the preamplifier being strobed before its outputs settle, which is described in `doc/failures.rst` with every attempt made on each missed row. The column bench also prints, at tt, a wordline width of 15 ps for the 60 mV split (wordline peak 1.90 V), calibrated code 15, an lvt load current of 0.42 uA at the last calibration strobe and a pair saturation margin of 511 mV.

## Sign-off

The project needs the `signoff` command, which is installed on the build machines and is not part of this repository. It runs the project's benches at the typical, slow and fast corners of process, supply and temperature, with fixed-seed mismatch where matching matters, and holds each figure to the specification. Only `SIGNOFF PASS`, its last line, is signed off. While a row or a part is still open, the verdict is `SIGNOFF OPEN`, and `signoff/pending` lists each open item with its figure and reason.

To set up and run the column bench at the typical corner:

```
make logic && signoff sim signoff/read_path.toml column --corner tt
```

To run every test and the whole sign-off, as CI does:

```
make test
```

`make test` builds the calibration logic from source, runs the logic testbench, the tests of the bench code, and `signoff run` on each configuration in `signoff/`. It then prints `signoff/pending`.

## Ports

| Port | Direction | Function |
|---|---|---|
| WL_IN0 to WL_IN15 | in | row select, one wordline driver each |
| PRE_B | in | bitline and data-line precharge, active low |
| SEL0 to SEL15 | in | column select |
| WE, D | in | write enable and write data |
| SAE | in | sense request; the sense timer opens the window and strobes the latch |
| TRIM4 to TRIM0, CAL, CAL_FIRE | in | from the calibration logic |
| IREF | in | 10 uA reference current, 1.2 V over a res_high_po resistor |
| Q | out | read data, held until the next decision |
| VDD, VSS | supply | 1.8 V nominal |

rst_n of the calibration logic must rise no earlier than 1 us after VDD reaches its value, so the bias has settled when the first decision is taken.

## Benches

Each bench is run by `signoff` at each corner and sample, in its own folder, with one ngspice thread. The times are wall-clock times of one run from that sign-off run, with eight runs sharing the eight cores, so they stand close to the CPU time.

| Bench | Form | Figures | Runs | Time per run |
|---|---|---|---|---|
| column | Tcl, whole read path from a VDD ramp, logic in d_cosim | t_read_ns, errors, split_mv, cal_cycles, idd_ua, and the project rows | 5 | tt 1070 s, ss_cold 1148 s, ff_hot 1297 s, sf_cold 1212 s, fs_hot 1298 s (the wordline search takes 119 to 369 s of it) |
| core_cal | Tcl, sense core with timer, bias, calsw and logic | offset_pre_mv, offset_res_mv, offset_res_cross_mv | 5 x 20 | mean tt 86 s, ss_cold 65 s, ff_hot 79 s, sf_cold 67 s, fs_hot 71 s |
| core_psr | Tcl, as core_cal | ripple_shift_mv, cm_shift_mv | 5 x 5 | mean tt 169 s, ss_cold 167 s, ff_hot 163 s, sf_cold 151 s, fs_hot 152 s |
| dac | Tcl, forced codes, trip point at all 32 codes | step_mv, range_mv | 5 | tt 192 s, ss_cold 190 s, ff_hot 197 s, sf_cold 294 s, fs_hot 248 s |
| bias_start | ngspice deck, bias alone | settle_us at ramp_us 1 and 100 | 10 | 0.5 to 0.7 s (1 us ramp), 5.1 to 5.5 s (100 us ramp) |

The whole sign-off took 2452 s of wall-clock time for its spec check on eight cores (41 minutes). `.ci/run` on a clean clone of commit 0cc98ea took 2144 s in all (36 minutes on eight cores), of which 2132 s were the sign-off's spec check, and ended with `SIGNOFF OPEN`.

## Repository

| Folder | Content |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `benches/` | the Tcl benches and the bias start-up deck |
| `benches/lib/` | the ngspice pipe driver, the trip-point searches and the bench harness |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the logic and of the bench code |
| `doc/` | the design review table and the design failures |
