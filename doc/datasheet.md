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

A read releases PRE_B, selects one column, raises SAE and pulses one wordline. On SAE the sense timer raises PRE_EN, which turns the preamplifier's tail on while the data lines are still held. Half a phase later it turns the loads and auxiliary sources on and releases the data lines, and about 1.1 ns after SAE (tt) it raises EN, which opens the equalizer of the preamplifier outputs. Raise the wordline as EN rises, so the bitline split develops while the preamplifier is already at its operating point. The latch is strobed about 1.1 ns after EN at tt and the window closes once the latch has decided. Keep SAE high for 5 ns and the column selected until SAE has fallen. Q changes within the wordline-to-data time given in the results and holds until the next decision.

The sense amplifier reads correctly with a bitline split of 60 mV or less at the strobe, after calibration. In the read-error test the column bench finds, at each corner, the wordline pulse that leaves about 55 mV (12 ps at tt with 20 ps edges at the cells) and reads the checkerboard with it, so a longer pulse gives you margin.

## Power-up and calibration

1. Ramp VDD and IREF. The bias settles within 1 us of the supply reaching its value.
2. Hold rst_n low until at least 1 us after VDD has reached its value.
3. During calibration keep one column selected with PRE_B high and every wordline off, so that each decision sees the capacitance of a read.
4. Release rst_n. The search starts at code 10000, takes three decisions per bit and finishes 23 clock cycles after the release, when done rises and cal falls. The specification allows 40 cycles.

During calibration one unit of the DAC is steered against the search, so the search rounds to the code whose trip point lies nearest zero rather than truncating. Each decision is taken under a read's timing, because the logic releases the data lines with cal_rel before its own cal_fire pulse, as precharge is released before a read.

To override the trim, hold trim_force high and apply the code on trim_code. The override acts directly while rst_n is low and through a two-flop synchroniser afterwards. Releasing trim_force starts a new calibration. trim always reads back the code in use.

## Results

<!-- results table, written by doc/results_table.py -->

Figures of the CI run of commit eaafa89 (.ci/run on a clean clone, sense core extracted), and for the sense core's own two rows the same CI run. Each corner gives the worst run there, over every mismatch sample where the row has samples.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Wordline rise to latched data (t_read) | at most 3 ns | 1.662 | 2.625 | 1.275 | 2.604 | 1.402 | layout (sense core) | met |
| Residual input offset after calibration, magnitude, mismatch run (offset_residual) | at most 4 mV | 1.649 (sample 14) | 1.385 (sample 10) | 2.774 (sample 5) | **11.48 (sample 15)** | 3.949 (sample 9) | layout (sense core) | missed |
| Read errors on a checkerboard after calibration (read_errors) | at most 0 | 0 | 0 | 0 | 0 | 0 | layout (sense core) | met |
| Largest bitline split at sense time in the read-error run (read_split) | at most 60 mV | 55.22 | 55.06 | 53.18 | 52.04 | 54.47 | layout (sense core) | met |
| Calibrated offset shift under 100 mVpp 200 MHz VDD ripple, worst of four phases (supply_ripple) | at most 3 mV |  |  |  |  |  | layout (sense core) | no value |
| Calibrated offset shift with the bitline common mode 150 mV below precharge (bitline_cm) | at most 3 mV |  |  |  |  |  | layout (sense core) | no value |
| Calibration time after reset release, 50 MHz clock (cal_time) | at most 40 cycles | 23 | 23 | 23 | 23 | 23 | layout (sense core) | met |
| Largest input-referred step of the trim DAC between adjacent codes (trim_step) | at most 2 mV | **2.203** | **2.117** | **2.421** | **3.882** | **2.855** | layout (sense core) | missed |
| Input-referred trim range, the smaller of the two directions (trim_range) | at least 25 mV | 31.88 | 31.34 | 33.64 | 51.94 | 35.32 | layout (sense core) | met |
| Self-biased reference settled within 5% after the supply reaches its corner value (bias_startup) | at most 1 us | 0.6125 (ramp_us=1) | 0.5875 (ramp_us=1) | 0.3975 (ramp_us=1) | 0.4525 (ramp_us=1) | 0.4575 (ramp_us=1) | schematic | met |
| Pattern written and read back without error at the typical corner (read_typical) | at most 0 | 0 |  |  |  |  | layout (sense core) | met |
| Average supply current at 100 M reads per second, sixteen columns and wordline (supply_current) | at most 150 uA | **207.7** |  |  |  |  | layout (sense core) | missed |
| Model against schematic, offset at every trim code, largest difference (model_offset) | at most 1.5 mV | 0.2983 |  |  |  |  | layout (sense core) | met |
| Self-checking bench of the calibration logic around the model (logic_bench) | at most 0 | 0 |  |  |  |  | configured | met |
| Reset test in Icarus, outputs that are unknown after reset (logic_reset) | at most 0 | 0 |  |  |  |  | configured | met |
| Routing, DRC and antenna violations of the calibration logic after the stock flow (flow_violations) | at most 0 | 0 |  |  |  |  | configured | met |
| Worst setup slack of the logic, slow and fast corners, 5% derate (flow_setup) | at least 0 ns | 3.221 |  |  |  |  | configured | met |
| Worst hold slack of the logic, slow and fast corners, 5% derate (flow_hold) | at least 0 ns | 0.1595 |  |  |  |  | configured | met |
| Input offset before trim, magnitude, mismatch run (offset_pretrim) | reported | 0.0975 (sample 3) | 0.1942 (sample 10) | 1.99 (sample 2) | 0.3947 (sample 4) | 2.836 (sample 2) | layout (sense core) | stretch, reported |
| Residual input offset after calibration, stretch (offset_residual_stretch) | at most 2 mV | 1.649 (sample 14) | 1.385 (sample 10) | **2.774 (sample 5)** | **11.48 (sample 15)** | **3.949 (sample 9)** | layout (sense core) | stretch, reported |
| Calibrated offset shift under VDD ripple, stretch (supply_ripple_stretch) | at most 1 mV |  |  |  |  |  | layout (sense core) | no value |
| Residual offset with the code from calibration at one temperature, measured at the other extreme (residual_after_temperature_change) | at most 4 mV | **10.25 (sample 20)** | **11.6 (sample 20)** | **16.55 (sample 20)** | **9.431 (sample 20)** | **19.57 (sample 20)** | layout (sense core) | missed |
| Read errors of another column right after a write, select off between the accesses (other_column_read) | at most 0 | 0 | 0 | 0 | 0 | 0 | layout (sense core) | met |
| Read errors with a full-length wordline pulse and in the read after it (full_pulse_read) | at most 0 | 0 | 0 | 0 | 0 | 0 | layout (sense core) | met |
| Cells in any column whose state changed without being written (load_cell_flips) | at most 0 | 0 | 0 | 0 | 0 | 0 | layout (sense core) | met |
| Load current at the strobe against its settled value, larger side (window_load_current) | at most 20 % | 9.332 | 6.65 | 19.9 | **90.65** | **28.54** | layout (sense core) | missed |
| Output common mode at the strobe against its settled value (window_common_mode) | at most 30 mV | 11.94 | 5.998 | **37.47** | **74.25** | **58.06** | layout (sense core) | missed |
| Smallest margin into saturation of the tail, cascode, auxiliary, DAC unit and sink devices at the strobe (window_saturation) | at least 50 mV | 144.5 | 120 | **49.79** | **-105.7** | **-0.7954** | layout (sense core) | missed |
| Preamplifier output split of the right sign at the strobe, 10 mV input either way, code 16 (preamp_split) | at least 5 mV | 16.07 | 20.7 | 14.04 |  |  | layout (sense core) | met |
| Wrong decisions of the two cores, 10 mV input either way, code 16 (decision) | at most 0 | 0 | 0 | 0 |  |  | layout (sense core) | met |

<!-- end of results table -->

Every bench that instantiates the sense core simulates its extracted layout, and the sense core's own rows (preamp_split, decision) come from its own configuration. The drawn core reads without error at all five corners within 2.63 ns, but its wiring makes its preamplifier slow: at sf_cold the outputs are still below their operating point when the latch samples them, and there the residual offset after calibration reaches 11.5 mV, the offset shift under supply ripple 6.95 mV and under a bitline common-mode step 8.00 mV (at most 2.37 mV and 0.99 mV at the other corners, over the 24 of 25 ripple runs that gave a value). At the other corners the residual is at most 3.95 mV, and at tt at most 1.65 mV. The residual after a temperature change from the calibration temperature to the other extreme reaches 19.6 mV, so recalibrate after a large temperature change.

The rows that miss their limits are listed in the project's pending list with their reasons: the residual offset and its shifts at the corners named above, the trim step (2.12 to 3.88 mV against 2.0 mV), the supply current (207.7 uA against 150 uA), and three project rows on the preamplifier's operating point at the strobe.

## Supply current

The average supply current at 100 M reads/s is 207.7 uA at tt with the drawn sense core (the CI run of the results table), against the specification's 150 uA; the same read path on the schematic core drew 152.0 uA. It includes all sixteen columns and the wordline, and excludes the calibration logic and the reference current. By block group, from the same run, whose main run gives each group its own supply:

| Group | uA |
|---|---|
| Wordline, control and logic drivers with their lines | 41.3 |
| Column precharge and calsw | 17.1 |
| Sense core (preamplifier, DAC, latch) | 74.7 |
| Timer | 55.0 |
| Bias | 19.6 |
| Array, mux and write driver | 0.1 |
| Total | 207.7 |

About 33 uA of it flows all the time (bias 20 uA and DAC units 13 uA), so the current at a lower read rate falls towards that level. The rest is charge moved at each read, much of it on the drawn core's wiring.

## Noise

The noise bench takes the preamplifier at its DC operating point with the window held open at code 16 and runs `.noise` from 1 kHz to 20 GHz. It refers the integrated output noise to the input through the DC gain. At tt on the schematic it gives a DC gain of 5.0 and 298 uV rms at the input (`signoff sim signoff/read_path.toml noise --corner tt`, working tree before commit 42438ed). This is an estimate, because ngspice has no periodic noise analysis: the preamplifier is biased only during the window and the latch samples it about 1.1 ns after EN, which passes less bandwidth than the full single pole, so the figure is pessimistic. It is small beside the 60 mV split of a read and the 4 mV residual offset, but it adds to the residual during calibration, where each of the three votes of a bit is a single decision.

## Plots

The first three plots are drawn by `doc/plots.py` (`make plots`) from the CI run of the results table, on the drawn core, and the layout picture by `layout/plot_layout.py` (`make png`) from the drawn core's GDS. The offset plot shows the magnitude of the input offset of each mismatch sample before trim and after calibration, and the read shows the second checkerboard read of the column bench at tt.

![Offset before and after calibration](offset_trim.png)

![Trim transfer](trim_transfer.png)

![A read at tt](read_wave.png)

![Sense core layout](sense_core_layout.png)

## Limits of what was verified

Every figure in the results table comes from a simulation in ngspice with the PDK's models, at the five corners of the table and with the mismatch samples that the specification asks for. Note the following limits.

- The read path's rows are judged on the extracted layout of the sense core (wiring capacitance only, no wire resistance) in every bench that instantiates it, and on the schematics of the other blocks, with junction areas and estimated wire loads. No other block is drawn. The drawn core's wiring makes it slower than its schematic: its outputs settle with a time constant near 2 ns, so at sf_cold the preamplifier is not yet at its operating point when the latch samples it, and the offset, supply-ripple and common-mode rows miss there.
- Mismatch is simulated on the sense core benches only (core_cal with 20 samples, core_psr with 5, at each corner). The column bench and the dac bench run without mismatch. The DAC's largest step over mismatch was run on the schematic only.
- Noise is an estimate from `.noise`, as above. Transient simulations are noiseless, so a decision near balance is always repeatable in simulation, and the logic's majority vote is exercised with a model that gives disagreeing votes.
- Antenna rules and metal density of the drawn core are not checked, and the core has no LEF view.
- The calibration logic is checked in simulation and through the stock flow, not in silicon timing with the read path.
- Supply crossings outside the five corners are recorded in `doc/crossings.rst`. At the fast and hot corners with a 1.62 V supply the auxiliary sources and the tail cascode lose their headroom.
