# Medlar-Sense

Medlar-Sense is a self-calibrating SRAM read path for the embedded data memory of an automotive microcontroller, built on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). One 16-cell column with fifteen load columns reaches a sense amplifier through a transmission-gate column mux. The sense amplifier is a low-gain preamplifier whose auxiliary PMOS sources carry 80 % of each side's current, followed by a StrongARM latch. A 5-bit current DAC unbalances the auxiliary sources, and a calibration controller sets its code at power-up by a binary search with the data lines held at the precharge level and released for each decision as in a read, so the input offset is trimmed to about one step.

```
 wl_in[15:0] -> wldrv x16 -> WL[15:0] -----------------------------------+
 pre_b, sel[15:0], we, d -> ctldrv -> [precharge + 16 bit cells] x16 -- colmux x16 -- DL/DLB --+
                                       wrdrv --------------------------------------------------+
                                       calsw (pre_b, cal, cal_rel, timer phases) holds DL/DLB --+
                                                                                               |
 iref -> bias (constant-gm core, VOP replica, DAC unit and sink mirrors) -> VBN VBC VBP VBU VBS VOP
 sae, cal_fire -> sense_timer -> PRE_EN, PRE_EN_B, EN, LCLK --> sense_core = preamp + trimdac + latch -> q
 clk, rst_n, q, force, code -> sense_cal (SystemVerilog, run in ngspice by d_cosim) -> trim[4:0], cal, cal_rel, cal_fire, done
```

## The sense window

The preamplifier is biased only around each decision, and it reaches its operating point before the window opens. Between windows the outputs are held at VOP, which a replica of half a load and one pair unit makes in the bias block, the loads are opened at their sources, and the tail is off. On SAE or CAL_FIRE the timer raises PRE_EN, which turns the tail on while the data lines are still held at VDD, so the fall of the pair's common source lands on held lines. Half a phase later PRE_EN_B falls, which turns the loads and auxiliary sources on and releases the data lines. EN then opens the equalizer and the output holds, and the latch is strobed about 1.4 output time constants after EN. The window closes once the latch has decided. The DAC units and their common-mode sinks never switch, and MIM steps from the enables cancel the charge that the tail and auxiliary sources put on VBN and VBP.

The timer's delays are current-starved stages biased from the core, so they follow the core current. The trim step is 2 I_unit / gm_pair, where the pair is made of the constant-gm core's reference device at its current per width and the DAC unit is IREF/24, so the step holds as the ratio of the core and reference resistors.

A read releases PRE_B, selects the column, raises SAE and pulses the wordline as EN rises, which is about 1.06 ns after SAE at tt. SAE must stay high for 5 ns, because at ss_cold the window closes about 4 ns after SAE, and the column must stay selected until SAE has fallen. During calibration one column stays selected with PRE_B high and every wordline off, so each decision sees a read's line capacitance.

## Results

Every figure below comes from one whole sign-off run on the schematic, the `make test` of `.ci/run` on a clean clone of commit 499a211 (2026-12-25), at the five corners of the specification with 20 mismatch samples for the offset rows and 5 for the supply and common-mode rows. No layout is drawn or extracted yet and the real-number model does not exist yet, so no figure comes from either. The typical column gives the tt run (the worst tt sample for a mismatch row) and the worst column the worst run over every corner and sample. That run ended with `SIGNOFF FAIL`, because three rows had samples that gave no value, as the status column says. The two benches concerned were changed after it (see below), and the window rows were then moved to a bench without mismatch.

| Row | Limit | Typical | Worst | Where | Status |
|---|---|---|---|---|---|
| Wordline rise to latched data (t_read) | at most 3.0 ns | 1.21 ns | 1.85 ns | ss_cold | met |
| Residual offset after calibration (offset_residual) | at most 4 mV | 1.26 mV | 2.29 mV | sf_cold sample 10 | 99 of 100 samples met; ff_hot sample 1 gave no value, its trip search met decisions that were not monotonic |
| Read errors on a checkerboard (read_errors) | 0 | 0 | 0 | every corner | met |
| Bitline split at the strobe (read_split) | at most 60 mV | 52.4 mV | 54.1 mV | ss_cold | met |
| Offset shift under 100 mVpp, 200 MHz supply ripple (supply_ripple) | at most 3 mV | 0.46 mV | 1.32 mV | sf_cold sample 1 | 20 of 25 samples met; 5 gave no value, the common-mode step missed its 150 mV by 2 mV |
| Offset shift, bitline common mode 150 mV low (bitline_cm) | at most 3 mV | 0.12 mV | 0.62 mV | sf_cold sample 1 | as supply_ripple |
| Calibration time (cal_time) | at most 40 cycles | 23 | 23 | every corner | met |
| Largest trim step (trim_step) | at most 2.0 mV | 1.91 mV | 2.30 mV | fs_hot | missed at ff_hot, sf_cold and fs_hot |
| Trim range, smaller direction (trim_range) | at least 25 mV | 29.3 mV | 28.8 mV | ss_cold | met |
| Bias settled after the supply ramp (bias_startup) | at most 1 us | 0.61 us | 0.61 us | tt, 1 us ramp | met |
| Checkerboard read at tt (read_typical) | 0 errors | 0 | | tt only | met |
| Supply current at 100 M reads/s (supply_current) | at most 150 uA | 158.8 uA | | tt only | missed |
| Model against schematic (model_offset) | at most 1.5 mV | | | | model not built |
| Logic bench, reset test, stock flow (logic_bench, logic_reset, flow_*) | | | | | not built |
| Residual after a temperature change (project row) | at most 4 mV | 3.68 mV | 6.34 mV | ss_cold sample 1 | missed at ss_cold, ff_hot, sf_cold and fs_hot |
| Another column read after a write (project row) | 0 | 0 | 0 | every corner | met |
| Full-length read pulse and the read after it (project row) | 0 | 0 | 0 | every corner | met |
| Cells flipped without a write (project row) | 0 | 0 | 0 | every corner | met |
| Load current at the strobe against settled (project row) | at most 20 % | see below | | | |
| Output common mode at the strobe against settled (project row) | at most 30 mV | see below | | | |
| Smallest saturation margin at the strobe (project row) | at least 50 mV | see below | | | |
| Offset before trim (stretch, reported) | | 10.6 mV | 16.4 mV | fs_hot sample 13 | reported |

The three rows of the window's operating point were run without mismatch as core_op at each corner on commit 80f534f (`signoff sim signoff/read_path.toml core_op`): load current 6.1 %, 1.8 %, 5.9 %, 38.3 % and 13.7 %, output common mode 8.7, 1.6, 11.7, 28.2 and 29.4 mV, and smallest margin 140, 120, 71, 40 and 67 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot. sf_cold misses two of them, because VOP from the replica sits about 80 mV under the operating common mode there, and fs_hot meets the common-mode row with 0.6 mV to spare.

After that run, the common-mode step of core_psr may be corrected five times instead of twice, and the window rows take their figures from core_op. Neither change has been through a whole sign-off run yet. core_psr rerun at ff_hot, sf_cold and fs_hot on commit 80f534f (`signoff sim signoff/read_path.toml core_psr --corner CORNER`) gave a value for each of the 15 samples, with ripple shifts of at most 1.32 mV and common-mode shifts of at most 0.62 mV.

Each missed row, with its figure and reason, stands in `signoff/pending`, and `doc/failures.rst` records the attempts made on it.

### Supply current

The column bench prints the supply current of each block group from a copy of the read path in which each group has its own supply, over the same 16 reads at 100 M reads/s (tt, the CI run above). The plan's budget for the same groups is beside it.

| Group | Measured, uA | Budget, uA |
|---|---|---|
| Wordline, control and logic drivers with their lines | 40.3 | 34 |
| Column precharge and calsw | 15.2 | 4 |
| Sense core (preamplifier, DAC, latch) | 44.6 | 33 |
| Timer | 38.7 | 15 with the latch |
| Bias | 20.1 | 11 |
| Array, mux and write driver | 0.0 | |
| Total | 158.8 | 97 |

The sense core carries 13 uA of DAC units and sinks all the time, because switching them kicked VBU and VBS. The timer's output drivers and detector stages take most of its 38.7 uA, and the bias carries the VOP replica and a VBU branch that was widened for the start-up time.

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

Two longer records are make targets outside CI. `make dac-mismatch` runs the dac bench over five mismatch samples at tt and prints the largest step of each. It was not run for this release. `make crossings` runs the shortest benches at the fast and hot crossings with the low supply (see `doc/crossings.rst`).

## Ports

| Port | Direction | Function |
|---|---|---|
| WL_IN0 to WL_IN15 | in | row select, one wordline driver each |
| PRE_B | in | bitline and data-line precharge, active low |
| SEL0 to SEL15 | in | column select |
| WE, D | in | write enable and write data |
| SAE | in | sense request, high for 5 ns; the timer runs the pre-window phase, opens the window and strobes the latch |
| TRIM4 to TRIM0, CAL, CAL_REL, CAL_FIRE | in | from the calibration logic |
| IREF | in | 10 uA reference current, 1.2 V over a res_high_po resistor |
| Q | out | read data, held until the next decision |
| VDD, VSS | supply | 1.8 V nominal |

rst_n of the calibration logic must rise no earlier than 1 us after VDD reaches its value, so the bias has settled when the first decision is taken. During calibration, from reset release until done, keep one column selected with PRE_B high and every wordline off.

## Benches

Each bench is run by `signoff` at each corner and sample, in its own folder, with one ngspice thread. The times are wall-clock times of one run in the CI run above, with eight runs sharing the eight cores.

| Bench | Form | Figures | Runs | Time per run |
|---|---|---|---|---|
| column | Tcl, whole read path from a VDD ramp, logic in d_cosim | t_read_ns, errors, split_mv, cal_cycles, idd_ua and its groups, and the project rows | 5 | wordline search 194 to 356 s, main run 735 to 777 s, and the supply breakdown 263 s at tt |
| core_cal | Tcl, sense core with timer, bias, calsw and logic | offset_pre_mv, offset_res_mv, offset_res_cross_mv, cal_code beside nearest_code, the operating point at the strobe | 5 x 20 | mean 140 s, 78 to 245 s |
| core_op | core_cal without mismatch | load_dev_pct, cm_dev_mv, sat_margin_mv against a DC operating point | 5 | not in that run |
| core_psr | Tcl, as core_cal | ripple_shift_mv, cm_shift_mv | 5 x 5 | mean 282 s, 208 to 380 s, over the 20 that finished |
| dac | Tcl, forced codes, trip point at all 32 codes | step_mv, range_mv | 5 | 347 to 394 s |
| bias_start | ngspice deck, bias alone | settle_us at ramp_us 1 and 100 | 10 | not timed in that run |

The sign-off's spec check took 3637 s of wall-clock time on eight cores in that run. The column bench takes 16 to 19 minutes a corner under that load, against an aim of 10, so CI stays above its aim of 30 minutes.

## Repository

| Folder | Content |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, and `read_path.tcl`, which types out `read_path.spice` |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `benches/` | the Tcl benches and the bias start-up deck |
| `benches/lib/` | the ngspice pipe driver, the trip-point searches, the core bench and the bench harness |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the logic and of the bench code, their inputs, and the planted faults |
| `doc/` | the design review table, the design failures and the crossing runs |
