# Medlar-Sense read path

Medlar-Sense is the read path of one SRAM column for an embedded data memory on SKY130 at 1.8 V. It contains one 16-cell column with fifteen load columns, the precharge and column mux, a sense amplifier that trims its own input offset at power-up, and the calibration logic that sets the trim. You supply the clock, the read and write controls, and one 10 uA reference current. After calibration the input offset of the sense amplifier stays within a few millivolts at every corner, so the bitline split that a read must develop is small and the read is fast.

The sense amplifier is a low-gain preamplifier followed by a StrongARM latch. The preamplifier's diode loads carry only 20 % of each side's current, and auxiliary PMOS sources carry the rest, so its gain is about 5 at a low output swing. A signed 5-bit current DAC unbalances the auxiliary sources. The calibration logic shorts the preamplifier inputs to the precharge level and runs a binary search over the trim code, with a majority of three latch decisions per bit.

```
 wl_in[15:0] -> wordline drivers -> WL[15:0] ----------------------------------+
 pre_b, sel[15:0], we, d -> drivers -> [precharge + 16 bit cells] x16 -- column mux x16 -- DL/DLB
                                       write driver, calibration switch (calsw) hold DL/DLB
 iref -> bias (constant-gm core, VOP replica, DAC unit and sink mirrors) -> VBN VBC VBP VBU VBS VOP
 sae, cal_fire -> sense timer -> PRE_EN, PRE_EN_B, EN, LCLK -> sense core (preamp, trim DAC, latch) -> q
 clk, rst_n, q, trim_force, trim_code -> sense_cal -> trim[4:0], cal, cal_rel, cal_fire, done
```

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V, 1.8 V nominal |
| Junction temperature | -40 to 125 C |
| Reference current IREF | 10 uA, 1.2 V across a res_high_po resistor of the same process |
| Calibration clock | 50 MHz |
| Read rate | up to 100 M reads/s |

## Ports

### Read path (`read_path`)

| Port | Direction | Level | Function |
|---|---|---|---|
| WL_IN0 to WL_IN15 | in | active high | row select, one wordline driver each |
| PRE_B | in | active low | bitline and data-line precharge |
| SEL0 to SEL15 | in | active high | column select |
| WE, D | in | active high | write enable and write data |
| SAE | in | active high | sense request, high for 5 ns |
| TRIM4 to TRIM0 | in | offset binary | trim code from sense_cal |
| CAL, CAL_REL, CAL_FIRE | in | active high | calibration, data-line release and decision pulse from sense_cal |
| IREF | in | current | 10 uA reference |
| Q | out | CMOS | read data, held until the next decision |
| VDD, VSS | supply | | 1.8 V nominal |

Each digital input is the input stage of one driver inside the read path, so a small standard cell can drive it. The column bench drives every input but WL_IN0 to WL_IN15 through a sky130_fd_sc_hd__buf_2. The wordline inputs load the first stage of the wordline driver (2 and 4 um wide) and take the bench's narrow pulses from 50 Ohm, because behind a buf_2 an input pulse of 40 ps or less gives no full wordline pulse at sf_cold (a scratch deck of one wordline driver and 16 cells).

### Calibration logic (`sense_cal`)

| Port | Direction | Function |
|---|---|---|
| clk | in | 50 MHz clock |
| rst_n | in | asynchronous reset, active low, released synchronously |
| q | in | latch decision from the read path |
| trim_force | in | trim override; while high the code is taken from trim_code and no search runs |
| trim_code[4:0] | in | override code |
| trim[4:0] | out | code in use, which is also the readback |
| cal | out | high while the search runs |
| cal_rel | out | releases the data lines ahead of each decision |
| cal_fire | out | one half-cycle pulse per decision |
| done | out | high once the code is valid, found or forced |

## Read cycle

A read releases PRE_B, selects one column, raises SAE and pulses one wordline. On SAE the sense timer raises PRE_EN, which turns the preamplifier's tail on while the data lines are still held. Half a phase later it turns the loads and auxiliary sources on and releases the data lines, and then it raises EN, which opens the equalizer of the preamplifier outputs. The latch is strobed after EN, and the window closes once the latch has decided. EN is internal, and both delays follow the corner (the column bench's window timing on the drawn core, CI run of the results table):

| Delay, ns | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| SAE to EN | 1.11 | 1.72 | 0.80 | 1.62 | 0.86 |
| EN to strobe | 1.14 | 1.82 | 0.80 | 1.75 | 0.88 |

Raise the wordline as EN rises at the corner in use, so the bitline split develops while the preamplifier is already at its operating point. The wordline-to-data time in the results holds with the wordline raised at EN: the column bench raises WL_IN then, the wordline crosses half the supply 0.10 to 0.17 ns after EN, and t_read runs from that crossing. A wordline raised earlier adds the difference to that time; the tt delay used at ss_cold or sf_cold is 0.51 to 0.61 ns early, more than the 0.31 and 0.42 ns that t_read leaves there against 3 ns. A wordline raised after the strobe is not read. Keep SAE high for 5 ns and the column selected until SAE has fallen. Q changes within the wordline-to-data time given in the results and holds until the next decision.

The sense amplifier reads correctly with a bitline split of 60 mV or less at the strobe, after calibration. In the read-error test the column bench finds, at each corner, the wordline pulse that leaves about 55 mV (14 ps at tt, from 50 Ohm with 50 ps edges) and reads the checkerboard with it, so a longer pulse gives you margin.

## Power-up and calibration

1. Ramp VDD and IREF together. With the loads of the read path the bias comes within 5 % of its levels at most 0.80 us after the supply reaches its value, at ramps of 10 ns and 1 us at every corner, from zero and after the supply has been off for 1 us (bias_start_loaded and bias_restart, schematic bias with the extracted sense core); the bias alone takes at most 0.53 us after ramps of 1 and 100 us (bias_startup, schematic). Both are figures of the CI run of commit 4e4e10d.
2. Hold rst_n low until at least 1 us after VDD has reached its value. After the supply has dropped, hold rst_n low again until 1 us after VDD is back and calibrate as at power-up: a calibration so timed after 1 us off leaves at most 1.06 mV of residual offset at every corner without mismatch (restart_calibration, same run).
3. During calibration keep one column selected with PRE_B high and every wordline off, so that each decision sees the capacitance of a read.
4. Release rst_n. The search starts at code 10000, takes three decisions per bit and finishes 23 clock cycles after the release, when done rises and cal falls. The specification allows 40 cycles.

During calibration one unit of the DAC is steered against the search, so the search rounds to the code whose trip point lies nearest zero rather than truncating. Each decision is taken under a read's timing, because the logic releases the data lines with cal_rel before its own cal_fire pulse, as precharge is released before a read.

To override the trim, hold trim_force high and apply the code on trim_code. The override acts directly while rst_n is low and through a two-flop synchroniser afterwards. Releasing trim_force starts a new calibration. trim always reads back the code in use.

## Results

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

Every bench that instantiates the sense core simulates its extracted layout, and the sense core's own rows (preamp_split, decision) come from its own configuration. The drawn core reads without error at all five corners within 2.69 ns, but its preamplifier is slow: its outputs settle with a time constant near 2 ns at tt and the hot corners, and at the strobe they still lie 40 to 110 mV from their settled level. The residual offset after calibration is at most 2.85 mV at tt, ss_cold, ff_hot and sf_cold, and reaches 4.04 mV at fs_hot, where one sample's offset before trim (24.7 mV) lies near the end of the trim range and the search ends one code from the nearest. The offset shift under supply ripple is at most 3.24 mV (sf_cold) and under a bitline common-mode step 1.94 mV (fs_hot). The trim code holds for the temperature and the supply at which calibration ran. With the code held, a change from the calibration temperature to the other extreme leaves up to 18.1 mV, and a change of supply from 1.98 to 1.62 V at the hot corners up to 9.7 mV (ff_hot) and 14.0 mV (fs_hot), beyond 4 mV in 9 and 12 of the 20 mismatch samples (drawn core; a scratch copy of the core_op bench that holds the calibrated code and moves VDD, run over core_cal's samples on commit 650b1bc). So recalibrate after a change of supply as after a change of temperature.

The rows that miss their limits are listed in the project's pending list with their reasons: the residual offset at fs_hot, the supply-ripple shift at sf_cold (3.24 mV against 3 mV), the residual after a temperature change, the trim step (2.44 to 3.89 mV against 2.0 mV), the supply current (209.9 uA against 150 uA), the calibration's mean miss at sf_cold (-0.30 code against 0.25), and five project rows on the preamplifier's operating point at the strobe.

## Supply current

The average supply current at 100 M reads/s is 209.9 uA at tt with the drawn sense core (the CI run of the results table), against the specification's 150 uA; the same read path on the schematic core drew 152.0 uA. It includes all sixteen columns and the wordline, and excludes the calibration logic and the reference current. It is taken over the column bench's 16 checkerboard reads, each with the wordline pulse that leaves about 55 mV on the bitline at the strobe (14 ps at tt). A longer pulse, which the read cycle's margin calls for, draws more, because the bitlines of all sixteen columns then swing further at every read and are precharged back; a wordline held through the window draws more still. The column bench did not measure the current in those cases. By block group, from the same run, whose main run gives each group its own supply:

| Group | uA |
|---|---|
| Wordline, control and logic drivers with their lines | 40.2 |
| Column precharge and calsw | 17.0 |
| Sense core (preamplifier, DAC, latch) | 77.0 |
| Timer | 54.3 |
| Bias | 21.4 |
| Array, mux and write driver | 0.1 |
| Total | 209.9 |

About 34 uA of it flows all the time (bias 21 uA and DAC units 13 uA), so the current at a lower read rate falls towards that level. The rest is charge moved at each read, much of it on the drawn core's wiring.

## Noise

The noise bench takes the preamplifier at its DC operating point with the window held open at code 16 and runs `.noise` from 1 kHz to 20 GHz. It refers the integrated output noise to the input through the DC gain. At tt it gives a DC gain of 5.0 and 298 uV rms at the input (`signoff sim signoff/read_path.toml noise --corner tt`, working tree before commit 42438ed). That figure is the schematic core's, run before the core was drawn; every other figure here is the drawn core's. It is a lower estimate, because ngspice has no periodic noise analysis: the outputs are equalized until EN and the latch samples them about 1.1 ns after EN at tt, well before they settle (time constant near 2 ns), and in that time the output noise grows faster than the signal gain, so the noise referred to the input at the strobe is larger than the DC-referred figure. It is small beside the 60 mV split of a read, but it adds to the residual during calibration, where each of the three votes of a bit is a single decision.

## Plots

The first three plots are drawn by `doc/plots.py` (`make plots`) from the CI run of the results table, on the drawn core, and the layout picture by `layout/plot_layout.py` (`make png`) from the drawn core's GDS. The offset plot shows the magnitude of the input offset of each mismatch sample before trim and after calibration, the trim transfer shows the trip point of every code at each corner, and the read shows the second checkerboard read of the column bench at tt.

![Offset before and after calibration](offset_trim.png)

![Trim transfer](trim_transfer.png)

![A read at tt](read_wave.png)

![Sense core layout](sense_core_layout.png)

## Limits of what was verified

Every figure in the results table comes from a simulation in ngspice with the PDK's models, at the five corners of the table and with the mismatch samples that the specification asks for. Note the following limits.

- The read path's rows are judged on the extracted layout of the sense core (wiring capacitance only, no wire resistance) in every bench that instantiates it, and on the schematics of the other blocks, with junction areas and estimated wire loads. No other block is drawn. The drawn core's wiring makes it slower than its schematic: its outputs settle with a time constant near 2 ns, so at sf_cold the preamplifier is not yet at its operating point when the latch samples it, and the offset, supply-ripple and common-mode rows miss there.
- Mismatch is simulated on the sense core benches (core_cal with 20 samples, core_psr with 5, at each corner) and on the bias deck (bias_match with 20 samples at each corner). The column bench and the dac bench run without mismatch. The DAC's largest step over mismatch was run on the schematic only.
- Noise is an estimate from `.noise`, as above. Transient simulations are noiseless, so a decision near balance is always repeatable in simulation, and the logic's majority vote is exercised with a model that gives disagreeing votes.
- Antenna rules and metal density of the drawn core are not checked, and the core has no LEF view.
- The bias's start-up is shown on its own from zero (bias_startup) and with the loads of the read path from zero and after 1 us off, at ramps of 10 ns and 1 us and without mismatch (bias_restart). Other interruptions, 0.1 and 10 us off, were run only in scratch decks of the same transient.
- The bias block is a schematic of series-parallel composites. Each level of a composite sits in a well of its own tied to its source, so the n-channel levels need deep n-well when the block is drawn, and each level of parallel units is simulated as one instance whose m and mult equal its count.
- The calibration logic is checked in simulation and through the stock flow, not in silicon timing with the read path.
- Supply crossings outside the five corners are recorded in `doc/crossings.rst`. At the fast and hot corners with a 1.62 V supply the auxiliary sources and the tail cascode lose their headroom.
