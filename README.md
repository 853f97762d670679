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
 clk, rst_n, q, trim_force, trim_code -> sense_cal (SystemVerilog, run in ngspice by d_cosim) -> trim[4:0], cal, cal_rel, cal_fire, done
```

## The sense window

The preamplifier is biased only around each decision, and it is meant to reach its operating point before the window opens. Between windows the outputs are held at VOP, which a replica of the loads makes in the bias block, the loads are opened at their sources, and the tail is off. On SAE or CAL_FIRE the timer raises PRE_EN, which turns the tail on while the data lines are still held at VDD, so the fall of the pair's common source lands on held lines. Half a phase later PRE_EN_B falls, which turns the loads and auxiliary sources on and releases the data lines. EN then opens the equalizer and the output holds, and the latch is strobed after EN. The window closes once the latch has decided. The DAC units and their common-mode sinks never switch, and MIM steps from the enables cancel the charge that the tail and auxiliary sources put on VBN and VBP. On the drawn core the outputs' time constant, measured with the window held open, is near 2 ns at tt and at the hot corners, so the strobe comes at about half a time constant there, and the outputs have not settled (see "The drawn core" below).

Each load carries the difference between its side of the tail and its auxiliary source, a fifth of the side's current, so it moves by five times any error of the tail-to-auxiliary ratio. The bias therefore builds every device that sets that ratio or the core current from series-parallel composites of the preamplifier's own units: a reference of six levels of six pair units, a VBP diode of four levels of four auxiliary units on a branch of its own, and a long core mirror, with 0.16 V across the core resistor. Its start-up compares the current that VBN sets in one reference unit with IREF/96 and acts while that current is the smaller, so the bias starts again from whatever charge a supply interruption leaves on its capacitors. The common-mode sinks of the DAC are four long fingers a side behind one cascode biased from VBC, so each output sees one drain. The latch's tail is held by a keeper of about 1 uA from VBN while the clock is low, so its offset does not depend on the time since the last decision.

The timer's delays are current-starved stages biased from the core, so they follow the core current. The trim step is 2 I_unit / gm_pair, where the pair is made of the constant-gm core's reference device at its current per width and the DAC unit is IREF/24, so the step holds as the ratio of the core and reference resistors.

A read releases PRE_B, selects the column, raises SAE and pulses the wordline as EN rises. EN comes 1.11 ns after SAE at tt, 1.62 to 1.72 ns at the cold corners and 0.80 to 0.86 ns at the hot ones, and the strobe 0.80 to 1.82 ns after EN (the column bench's window timing on the drawn core, CI run of commit 4e4e10d; the datasheet's "Read cycle" gives each corner). The wordline-to-data time holds with the wordline raised at EN at each corner; an earlier wordline adds the difference to it, and one raised after the strobe is not read. SAE must stay high for 5 ns, because at ss_cold the window closes about 4 ns after SAE, and the column must stay selected until SAE has fallen. During calibration one column stays selected with PRE_B high and every wordline off, so each decision sees a read's line capacitance.

## Results

The table below is written by `make datasheet` from a whole sign-off run of both configurations. Every bench that instantiates the sense core simulates its extracted layout, and the other blocks their schematics; the Source column says which netlist each row's benches used. Rows missed there stand in `signoff/pending` with their figures, and `doc/failures.rst` records the attempts made on each.

<!-- results table, written by doc/results_table.py -->

Figures of the CI run of commit 4e4e10d. Each corner gives the worst run there, over every mismatch sample where the row has samples.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Wordline rise to latched data (t_read) | at most 3 ns | 1.674 | 2.686 | 1.26 | 2.58 | 1.406 | layout (sense core) | met |
| Residual input offset after calibration, magnitude, mismatch run (offset_residual) | at most 4 mV | 1.574 (sample 8) | 1.464 (sample 17) | 2.846 (sample 10) | 2.132 (sample 11) | **4.037 (sample 2)** | layout (sense core) | missed |
| Read errors on a checkerboard after calibration (read_errors) | at most 0 | 0 | 0 | 0 | 0 | 0 | layout (sense core) | met |
| Largest bitline split at sense time in the read-error run (read_split) | at most 60 mV | 54.54 | 55.74 | 53.24 | 54.28 | 54.17 | layout (sense core) | met |
| Calibrated offset shift under 100 mVpp 200 MHz VDD ripple, worst of four phases (supply_ripple) | at most 3 mV | 0.419 (sample 1) | 1.736 (sample 3) | 1.305 (sample 4) | **3.237 (sample 5)** | 1.434 (sample 4) | layout (sense core) | missed |
| Calibrated offset shift with the bitline common mode 150 mV below precharge (bitline_cm) | at most 3 mV | 0.3085 (sample 4) | 0.3645 (sample 3) | 0.661 (sample 2) | 1.105 (sample 1) | 1.935 (sample 2) | layout (sense core) | met |
| Calibration time after reset release, 50 MHz clock (cal_time) | at most 40 cycles | 23 | 23 | 23 | 23 | 23 | layout (sense core) | met |
| Largest input-referred step of the trim DAC between adjacent codes (trim_step) | at most 2 mV | **2.439** | **2.503** | **2.662** | **3.887** | **2.628** | layout (sense core) | missed |
| Input-referred trim range, the smaller of the two directions (trim_range) | at least 25 mV | 33.44 | 33.55 | 33.07 | 35.92 | 33.49 | layout (sense core) | met |
| Self-biased reference settled within 5% after the supply reaches its corner value (bias_startup) | at most 1 us | 0.3275 (ramp_us=1) | 0.5325 (ramp_us=1) | 0.0725 (ramp_us=1) | 0.5225 (ramp_us=1) | 0.2875 (ramp_us=1) | schematic | met |
| Pattern written and read back without error at the typical corner (read_typical) | at most 0 | 0 |  |  |  |  | layout (sense core) | met |
| Average supply current at 100 M reads per second, sixteen columns and wordline (supply_current) | at most 150 uA | **209.9** |  |  |  |  | layout (sense core) | missed |
| Model against schematic, offset at every trim code, largest difference (model_offset) | at most 1.5 mV | 0.3885 |  |  |  |  | layout (sense core) | met |
| Self-checking bench of the calibration logic around the model (logic_bench) | at most 0 | 0 |  |  |  |  | configured | met |
| Reset test in Icarus, outputs that are unknown after reset (logic_reset) | at most 0 | 0 |  |  |  |  | configured | met |
| Routing, DRC and antenna violations of the calibration logic after the stock flow (flow_violations) | at most 0 | 0 |  |  |  |  | configured | met |
| Worst setup slack of the logic, slow and fast corners, 5% derate (flow_setup) | at least 0 ns | 3.221 |  |  |  |  | configured | met |
| Worst hold slack of the logic, slow and fast corners, 5% derate (flow_hold) | at least 0 ns | 0.1595 |  |  |  |  | configured | met |
| Input offset before trim, magnitude, mismatch run (offset_pretrim) | reported | 0.4765 (sample 7) | 0.4355 (sample 20) | 0.718 (sample 8) | 0.3628 (sample 7) | 0.103 (sample 18) | layout (sense core) | stretch, reported |
| Residual input offset after calibration, stretch (offset_residual_stretch) | at most 2 mV | 1.574 (sample 8) | 1.464 (sample 17) | **2.846 (sample 10)** | **2.132 (sample 11)** | **4.037 (sample 2)** | layout (sense core) | stretch, reported |
| Calibrated offset shift under VDD ripple, stretch (supply_ripple_stretch) | at most 1 mV | 0.419 (sample 1) | **1.736 (sample 3)** | **1.305 (sample 4)** | **3.237 (sample 5)** | **1.434 (sample 4)** | layout (sense core) | stretch, reported |
| Tail unit current against the same run without mismatch (bias_current_match) | at most 10 % | 5.649 (sample 19) | 7.332 (sample 19) | 4.095 (sample 19) | 6.745 (sample 19) | 4.338 (sample 19) | schematic | met |
| Residual offset with the code from calibration at one temperature, measured at the other extreme (residual_after_temperature_change) | at most 4 mV | **11.29 (sample 6)** | **12.54 (sample 6)** | **13.77 (sample 6)** | **10.28 (sample 6)** | **18.1 (sample 6)** | layout (sense core) | missed |
| Read errors of another column right after a write, select off between the accesses (other_column_read) | at most 0 | 0 | 0 | 0 | 0 | 0 | layout (sense core) | met |
| Read errors with a full-length wordline pulse and in the read after it (full_pulse_read) | at most 0 | 0 | 0 | 0 | 0 | 0 | layout (sense core) | met |
| Cells in any column whose state changed without being written (load_cell_flips) | at most 0 | 0 | 0 | 0 | 0 | 0 | layout (sense core) | met |
| Drive of the selected column's mux gates at each strobe, the weaker gate against VDD, selects from a kit buffer (select_level) | at least 95 % | 99.86 | 99.89 | 99.85 | 99.96 | 99.93 | layout (sense core) | met |
| Load current at the strobe against its settled value, larger side (window_load_current) | at most 20 % | **39.75** | **38.36** | **42.59** | 2.489 | **45.14** | layout (sense core) | missed |
| Output common mode at the strobe against its settled value (window_common_mode) | at most 30 mV | **61.08** | **42.17** | **95.67** | 0.3264 | **99.02** | layout (sense core) | missed |
| Smallest margin into saturation of the tail, cascode, auxiliary, DAC unit, sink and sink cascode devices at the strobe (window_saturation) | at least 50 mV | 201.5 | 167.6 | **1.738** | **-9.382** | **-27.49** | layout (sense core) | missed |
| Load current at the strobe against the sample's own settled value, larger side (window_load_current_samples) | at most 20 % | **48.39 (sample 4)** | **44.29 (sample 4)** | **49.68 (sample 6)** | **46.42 (sample 10)** | **53.99 (sample 6)** | layout (sense core) | missed |
| Output common mode at the strobe against the sample's own settled value (window_common_mode_samples) | at most 30 mV | **76.23 (sample 4)** | **50.24 (sample 4)** | **107.3 (sample 7)** | **30.45 (sample 10)** | **109.6 (sample 7)** | layout (sense core) | missed |
| Calibrated code less the code whose trip point lies nearest zero, mean over the samples (calibration_miss) | at most 0.25 code |  |  |  |  |  | layout (sense core) | met |
| Self-biased reference settled within 5% after the supply first reaches its corner value, loaded as in the top level (bias_start_loaded) | at most 1 us | 0.644 (ramp_ns=10) | 0.8044 (ramp_ns=10) | 0.624 (ramp_ns=10) | 0.753 (ramp_ns=10) | 0.7285 (ramp_ns=10) | layout (sense core) | met |
| Self-biased reference back within 5% of its levels after the supply returns from 1 us off, loaded as in the top level (bias_restart) | at most 1 us | 0.6184 (ramp_ns=10) | 0.7069 (ramp_ns=10) | 0.6071 (ramp_ns=10) | 0.6513 (ramp_ns=10) | 0.7026 (ramp_ns=10) | layout (sense core) | met |
| Residual input offset of a calibration released 1 us after the supply returns from 1 us off (restart_calibration) | at most 4 mV | 1.041 (ramp_ns=1000) | 0.1065 (ramp_ns=1000) | 0.507 (ramp_ns=1000) | 0.928 (ramp_ns=1000) | 1.061 (ramp_ns=1000) | layout (sense core) | met |
| Preamplifier output split of the right sign at the strobe, 10 mV input either way, code 16 (preamp_split) | at least 5 mV | 16.31 | 17.85 | 14.51 |  |  | layout (sense core) | met |
| Wrong decisions of the two cores, 10 mV input either way, code 16 (decision) | at most 0 | 0 | 0 | 0 |  |  | layout (sense core) | met |

<!-- end of results table -->

The read-path check of that run took 2308 s on eight cores and ended open, with every failing item in `signoff/pending`. Its bias settles before the core benches' calibrations, and its core samples are other mismatch draws than those of earlier runs (see "Bias did not restart after a short supply interruption" in `doc/failures.rst`). signoff labels every read-path row "schematic" in its values, although the benches simulated the drawn core's extraction; the Source column is read from the runs' netlists instead.

### The drawn core

The sense core is drawn by `layout/sense_core.tcl` from the PDK's device generators, mirror-symmetric about one axis, with the input pair common-centroid (ABBA over two rows), dummies at every row end and the latch on the output rows. The common-mode sinks are one common-centroid row of long fingers behind their cascodes, and the DAC's off dummies are long fingers too, so the extraction holds 243 devices where the first drawing held 316. Its own configuration (`signoff/sense_core.toml`) passes Magic's and KLayout's DRC with no error, matches its schematic in LVS, catches the planted missing via, and decides correctly for a 10 mV input either way on the extraction at tt, ss_cold and ff_hot. The extraction puts 46.7 and 47.0 fF of wiring on the two preamplifier outputs, against 73 fF on the first drawing, and the drawing covers 31,003 um^2.

The read path is judged on that extraction. It reads correctly at every corner, but its outputs settle with a time constant of 1.9 to 2.5 ns at tt and 1.4 to 2.2 ns at the hot corners (measured with the window held open, core_cal over 20 samples), against a strobe 0.8 to 1.2 ns after EN there. The loads and auxiliary sources turn on only 0.4 ns before EN, and the equalizer's charge lifts both outputs as EN rises, so at the strobe the outputs still lie 40 to 110 mV away from their settled level and the loads carry 40 to 60 % less than their settled current. Worst figures of the CI run of commit 4e4e10d, beside those of the first drawing (CI run of commit eaafa89) and of the schematic core (CI run of commit 7ebf8e0):

| Row | Schematic core | First drawing | This drawing |
|---|---|---|---|
| t_read | 2.03 ns (ss_cold) | 2.63 ns (ss_cold) | 2.69 ns (ss_cold) |
| offset_residual | 2.98 mV (99 of 100 samples) | 11.5 mV (sf_cold), 3.95 mV (fs_hot) | 4.04 mV (fs_hot), 2.85 mV (ff_hot) |
| residual_after_temperature_change | 9.42 mV | 19.6 mV | 18.1 mV (fs_hot) |
| supply_ripple, bitline_cm | 1.6 mV, 0.92 mV | 6.95 mV, 8.00 mV (sf_cold) | 3.24 mV (sf_cold), 1.94 mV (fs_hot) |
| trim_step | 2.40 mV | 3.88 mV (sf_cold) | 3.89 mV (sf_cold) |
| supply_current | 152.0 uA | 207.7 uA | 209.9 uA |
| bias_current_match | | I_T 18 % sigma in the review's bias deck | 7.33 % (ss_cold sample 19) |

The rows missed there stand in `signoff/pending`. The cure is the compact redraw of the core, with the common source and the AN and AP nodes held at their window levels between windows, see `doc/failures.rst`.

### Supply current

The column bench's main run simulates a copy of the read path in which each block group has its own supply, and prints the current of each group over the 16 checkerboard reads at 100 M reads/s (tt, the CI run of commit 4e4e10d, drawn sense core). The schematic figures are those of the CI run of commit 7ebf8e0, and the plan's budget for the same groups is beside them.

| Group | Drawn core, uA | Schematic, uA | Budget, uA |
|---|---|---|---|
| Wordline, control and logic drivers with their lines | 40.2 | 40.4 | 34 |
| Column precharge and calsw | 17.0 | 15.2 | 4 |
| Sense core (preamplifier, DAC, latch) | 77.0 | 44.6 | 33 |
| Timer | 54.3 | 31.8 | 15 with the latch |
| Bias | 21.4 | 20.2 | 11 |
| Array, mux and write driver | 0.1 | 0.0 | |
| Total | 209.9 | 152.0 | 97 |

The groups add up to the 209.9 uA that the row takes, because they come from the same run. The drawn core adds about 56 uA: the timer drives the core's EN, PRE_EN, PRE_EN_B and LCLK nets with their wiring, and the core switches its latch and SR nodes, each with 10 to 18 fF of wiring, at every read. The sense core also carries 13 uA of DAC units and sinks all the time, because switching them kicked VBU and VBS, and the bias carries the VOP replica. The row misses by 60 uA, and the cure is a smaller drawing of the core, see `doc/failures.rst`.

### Model and calibration over many offsets

The real-number model (`model/medlar_sense.sv`) takes its trim step and offset before trim from the trip points that the model bench finds on the transistors at all 32 codes (the step from the end codes, the offset from the middle two), and its delays from two transients at code 16. In the CI run of commit 4e4e10d, at tt on the drawn core, the model bench took a step of 2.164 mV, an offset of 2.333 mV, 2.570 ns from SAE to the latch decision and 1.465 ns from EN to it, and the model's trip points agree with the transistors' within 0.389 mV over all 32 codes (model_offset, limit 1.5 mV). With the DAC fault planted, the same run found 4.104 mV. On the schematic, in the CI run of commit 7ebf8e0, the agreement was 0.037 mV, and 3.8 mV with the DAC fault planted.

`make model-mc` runs the calibration logic with the model over 1000 offset draws of 5 mV sigma (seed 1, step 1.888 mV). Run on the working tree just before commit 42438ed, the residual had a mean of -0.027 mV, a sigma of 0.553 mV and a worst of -0.944 mV, which is half a step, with no draw beyond 2 mV and no code saturated. With 12 mV sigma, 16 draws saturate the code and 7 end beyond 4 mV, because they lie outside the trim range.

### Logic

The calibration logic passes its self-checking testbench around the model (147 checks, among them offsets over the whole range in both signs, offsets beyond the range, the vote patterns 100, 011, 001 and 110, the override and a reset in the middle of a search) and the Icarus reset test with no unknown output. The stock OpenROAD flow on sky130hd routes it at 50 MHz with no violation. In the CI run of commit 7ebf8e0 the worst setup slack is 3.22 ns and the worst hold slack 0.16 ns over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5 % derate.

## Sign-off

The project needs the `signoff` command, which is installed on the build machines and is not part of this repository. It runs the project's benches at the typical, slow and fast corners of process, supply and temperature, with fixed-seed mismatch where matching matters, and holds each figure to the specification. Only `SIGNOFF PASS`, its last line, is signed off. While a row or a part is still open, the verdict is `SIGNOFF OPEN`, and `signoff/pending` lists each open item with its figure and reason.

To build the calibration logic and the drawn sense core from source and run the column bench at the typical corner:

```
make column
```

It prints the bench's figures and each row they meet or miss at tt, and exits non-zero while one of them misses (supply_current today). On a fresh clone of commit b9ced0d it took 928 s.

To run every test and the whole sign-off, as CI does:

```
make test
```

`make test` builds the calibration logic and the drawn sense core from source, runs the logic testbench and the tests of the bench code, and then `signoff run` on each configuration in `signoff/`: `read_path.toml` (every row of the specification and the project's own rows, kind models) and `sense_core.toml` (the drawn core's DRC, LVS, extraction and one decision row, kind analog). It then prints `signoff/pending`.

Longer records are make targets outside CI:

| Target | What it does | Last result |
|---|---|---|
| `make dac-mismatch` | dac bench over five mismatch samples at tt | on the schematic (`--schematic`), working tree after commit e821560 with the cut timer: steps between codes 15 and 16 of 1.68 to 2.03 mV against a mean step of 1.92 to 2.11 mV, and a largest step of 2.03 to 2.39 mV per sample; not yet run on the drawn core |
| `make model-mc` | calibration with the model over 1000 offset draws | see "Model and calibration over many offsets" |
| `make crossings` | the shortest benches at the fast and hot crossings with the low supply | see `doc/crossings.rst` |
| `make flow` | the stock flow for the calibration logic alone | as the flow bench |
| `make datasheet` | the results tables of this file and the datasheet, and the datasheet's plots, from the sign-off runs in `build/` | |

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

The calibration logic (`rtl/sense_cal.sv`) has these ports.

| Port | Direction | Function |
|---|---|---|
| clk | in | 50 MHz clock |
| rst_n | in | asynchronous reset, active low, released through a two-flop synchroniser |
| q | in | latch decision |
| trim_force, trim_code[4:0] | in | trim override; while trim_force is high the code is taken from trim_code and no search runs |
| trim[4:0] | out | code in use, which is also the readback |
| cal | out | high while the search runs |
| cal_rel, cal_fire | out | data-line release and the half-cycle decision pulse |
| done | out | code valid, found or forced |

rst_n of the calibration logic must rise no earlier than 1 us after VDD reaches its value, at power-up and again after any drop of the supply, so the bias has settled when the first decision is taken. During calibration, from reset release until done, keep one column selected with PRE_B high and every wordline off. The datasheet (`doc/datasheet.md`) gives the read cycle and the power-up sequence in full.

## Benches

Each bench is run by `signoff` at each corner and sample, in its own folder, with one ngspice thread. Benches that instantiate the sense core simulate its extraction. The CPU minutes are those of the CI run of commit 4e4e10d on eight cores, taken from the first and last file of each run folder, so they include the slowdown of a fully loaded machine.

| Bench | Form | Figures | Runs | CPU minutes (longest run) |
|---|---|---|---|---|
| column | Tcl, whole read path from a VDD ramp, logic in d_cosim | t_read_ns, errors, split_mv, cal_cycles, idd_ua and its groups, and the project rows | 5 | 98.7 (22.4) |
| core_cal | Tcl, sense core with timer, bias, calsw and logic | offset_pre_mv, offset_res_mv, offset_res_cross_mv, cal_code beside nearest_code and their signed difference code_miss, the operating point at the strobe beside the sample's own settled point, tau_ns, strobe_delay_ns and each output's wiring | 5 x 20 | 119.3 (1.7) |
| core_op | core_cal without mismatch, at the run temperature only | load_dev_pct, cm_dev_mv, sat_margin_mv against the settled point | 5 | 4.7 (1.0) |
| core_psr | Tcl, as core_cal | ripple_shift_mv, cm_shift_mv | 5 x 5 | 45.6 (2.6) |
| dac | Tcl, trip point at all 32 codes | step_mv, range_mv | 5 | 20.1 (5.4) |
| model | Tcl, the dac bench's searches, then the model in Icarus | offset_error_mv, step_mv, offset_mv, strobe_ns, read_ns | 1 (tt) | 3.0 |
| bias_start | ngspice deck, bias alone | settle_us at ramp_us 1 and 100 | 10 | 1.3 (0.3) |
| bias_restart | Tcl, bias with the loads of the top level and the logic, from zero and after 1 us off, then a calibration released 1 us after the return | start_us, restart_us, cal_code, residual_mv | 5 x 2 ramps | 9.0 (1.0) |
| bias_match | ngspice deck, bias with the preamplifier's tail and auxiliary sources as loads, mismatch removed by alterparam for the nominal | it_dev_pct, it_ua, each side's load, load_spread_pct, vop_error_mv | 5 x 20 | 1.2 |
| noise | ngspice deck, `.noise` at the window's DC point | preamp_gain, input_noise_uv (an estimate) | by hand; signoff runs no bench that no row uses | |
| logic | Tcl, Verilator testbench around the model and the Icarus reset test | failures, unknown_outputs | 1 | 0.2 |
| flow | Tcl, the stock OpenROAD flow on sky130hd | violations, setup_slack_ns, hold_slack_ns | 1 | 1.7 |
| core_latch | ngspice deck, two drawn cores at +/-10 mV (sense_core configuration) | errors, split_min_mv | 3 | |

The whole `.ci/run` of that commit took 2523 s (42.1 minutes) on a clean clone: the read-path rows 2308 s with about 305 CPU-minutes in the benches, its three planted faults 175 s, and the build, the tests and the sense core's configuration the rest. Clean-clone runs of commit e2b8611, which shares two pieces of the benches' code and changes comments and documents, and of commit c386eb4, which changes documents and one comment, took 2126 s (read-path rows 1990 s, faults 107 s) and 1725 s (1596 s, 106 s), with the same figures, value for value. Earlier runs of commits a8e9ba8, e1ffa5f, 74299b0, eaafa89 and 68210b5 took 2775 s, 2546 s, 2908 s, 2639 s and 2979 s. Over these eight runs the time lies between 1725 and 2979 s, so the project's 45 minutes are not held with margin and its aim of 30 minutes is met in one run of eight, and `ci_time` stands in `signoff/pending`. The column bench takes 18 to 22 minutes a corner (a main run of 13.8 to 15.1 minutes, the rest mostly the wordline-width search), with a kit buffer in front of every digital input but the wordlines, and the core benches' trials evaluate the extraction's 243 devices, the bias's 42 and the timer's 80 at every step.

### Trials on the sense core

A trial of the core benches is one transient from an operating point. The trim code stands on the trim drivers from that operating point on, held by a bench source in place of the logic's bridged outputs, so the DAC is settled when the precharge is released 0.2 ns into the trial (5 ns into a ripple trial, whose ripple starts from its mean). The trial ends as soon as the latch's buffered nodes SA and SB stand half a supply apart. A trial that has not decided when the request falls is run again with a request 1 ns longer, up to 8 ns longer, which at ss_cold and sf_cold some trials near a trip point need. Each operating point starts from the rest voltages of a first one, which took each from about 250 Newton iterations to about 30.

A trip search brackets the trip point between two decisions of opposite sign and bisects to its resolution (0.1 mV in core_cal and core_psr, 0.05 mV in dac and model). It starts from one trial at its guess: the preamplifier output at which the latch tripped in the last search under the same condition, with its slope against the drive, turns that trial into a guess within about a resolution. The window then opens under one resolution wide (four resolutions under a new temperature, ripple phase or common mode) and steps out on the side that the decisions show. The calibration runs once a sample from the supply ramp, with steps of up to 5 ns outside its decisions, and stops when done rises.

The figures before and after this change, at tt (before: `signoff sim` of the benches on commit 4aea77b, samples 1 and 2; after: the CI run of commit 68210b5):

| Figure | Before | After |
|---|---|---|
| dac step_mv, range_mv | 2.198, 31.90 | 2.203, 31.88 |
| dac trip at codes 15 and 16, mV | 2.577, 0.507 | 2.683, 0.676 |
| core_cal sample 1: offset_pre, offset_res, offset_res_cross (mV), cal_code | 11.0, 2.617, 3.051, 22 | 11.13, 0.464, 1.29, 21 |
| core_cal sample 2: the same | 0.184, 1.03, 1.989, 16 | 0.1715, 1.038, 1.965, 16 |
| core_psr sample 1: ripple_shift, cm_shift (mV) | 0.953, 0.1075 | 0.9825, 0.074 |
| core_psr sample 2: the same | 0.353, 0.02 | 0.2275, 0.0235 |
| Run time, dac at tt / core_cal sample 1 / core_psr sample 1 | 868 s / 207 s / 323 s | 221 s / 89 s / 123 s |

The trip points moved by 0.1 to 0.17 mV, because the trials before held a code stepped 5 ns before the window and left VBP disturbed (see "Trials that carried the code steps" in `doc/failures.rst`). Sample 1 now calibrates to code 21, the code whose trip point lies nearest zero, where the old calibration run, with its steps cut short at every edge of an idle ripple source, gave 22. A calibration of that sample with steps of at most 50 ps also gives 21. The window rows at tt moved from 2.5 % and 2.0 mV to 9.3 % and 11.9 mV for the same reason as the trip points.

## Repository

| Folder | Content |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block, and `read_path.tcl`, which types out `read_path.spice` |
| `layout/` | the Magic script that draws the sense core, and the script that renders its picture |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `model/` | the real-number model of the read path, its testbench and the calibration run over many offsets |
| `flow/` | the stock-flow script, configuration and constraints of the calibration logic |
| `benches/` | the Tcl benches and the ngspice decks |
| `benches/lib/` | the ngspice pipe driver, the trip-point searches, the core bench and the bench harness |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the logic and of the bench code, their inputs, and the planted faults |
| `doc/` | the datasheet and its generators, the design review table, the design failures and the crossing runs |
