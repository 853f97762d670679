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

The preamplifier is biased only around each decision, and it reaches its operating point before the window opens. Between windows the outputs are held at VOP, which a replica of half a load and one pair unit makes in the bias block, the loads are opened at their sources, and the tail is off. On SAE or CAL_FIRE the timer raises PRE_EN, which turns the tail on while the data lines are still held at VDD, so the fall of the pair's common source lands on held lines. Half a phase later PRE_EN_B falls, which turns the loads and auxiliary sources on and releases the data lines. EN then opens the equalizer and the output holds, and the latch is strobed about 1.4 output time constants after EN. The window closes once the latch has decided. The DAC units and their common-mode sinks never switch, and MIM steps from the enables cancel the charge that the tail and auxiliary sources put on VBN and VBP.

The timer's delays are current-starved stages biased from the core, so they follow the core current. The trim step is 2 I_unit / gm_pair, where the pair is made of the constant-gm core's reference device at its current per width and the DAC unit is IREF/24, so the step holds as the ratio of the core and reference resistors.

A read releases PRE_B, selects the column, raises SAE and pulses the wordline as EN rises, which is about 1.06 ns after SAE at tt. The strobe follows about 1.1 ns after EN at tt. SAE must stay high for 5 ns, because at ss_cold the window closes about 4 ns after SAE, and the column must stay selected until SAE has fallen. During calibration one column stays selected with PRE_B high and every wordline off, so each decision sees a read's line capacitance.

## Results

The table below is written by `make datasheet` from a whole sign-off run of both configurations. The sense core in it is the drawn layout, extracted by Magic, in every bench that instantiates it (the Source column says `extracted` where the run simulated it). Rows missed there stand in `signoff/pending` with their figures, and `doc/failures.rst` records the attempts made on each.

<!-- results table, written by doc/results_table.py -->
<!-- end of results table -->

RESULTS_NOTES

### Supply current

SUPPLY_TABLE

### Model and calibration over many offsets

The real-number model (`model/medlar_sense.sv`) takes its trim step and offset before trim from the trip points that the model bench finds on the transistors at all 32 codes (the step from the end codes, the offset from the middle two), and its delays from two transients at code 16. MODEL_FIGURES

`make model-mc` runs the calibration logic with the model over 1000 offset draws of 5 mV sigma (seed 1, step 1.888 mV). The residual had a mean of -0.027 mV, a sigma of 0.553 mV and a worst of -0.944 mV, which is half a step, with no draw beyond 2 mV and no code saturated. With 12 mV sigma, 16 draws saturate the code and 7 end beyond 4 mV, because they lie outside the trim range.

### Logic

The calibration logic passes its self-checking testbench around the model (147 checks, among them offsets over the whole range in both signs, offsets beyond the range, the vote patterns 100, 011, 001 and 110, the override and a reset in the middle of a search) and the Icarus reset test with no unknown output. The stock OpenROAD flow on sky130hd routes it at 50 MHz with no violation. LOGIC_FIGURES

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

`make test` builds the calibration logic and the drawn sense core from source, runs the logic testbench and the tests of the bench code, and then `signoff run` on each configuration in `signoff/`: `read_path.toml` (every row of the specification and the project's own rows, kind models) and `sense_core.toml` (the drawn core's DRC, LVS, extraction and one decision row, kind analog). It then prints `signoff/pending`.

Longer records are make targets outside CI:

| Target | What it does | Last result |
|---|---|---|
| `make dac-mismatch` | dac bench over five mismatch samples at tt | on the schematic (`--schematic`), before the core was drawn: steps between codes 15 and 16 of 1.68 to 2.03 mV against a mean step of 1.92 to 2.11 mV, and a largest step of 2.03 to 2.39 mV per sample; not yet run on the drawn core |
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

rst_n of the calibration logic must rise no earlier than 1 us after VDD reaches its value, so the bias has settled when the first decision is taken. During calibration, from reset release until done, keep one column selected with PRE_B high and every wordline off. The datasheet (`doc/datasheet.md`) gives the read cycle and the power-up sequence in full.

## Benches

Each bench is run by `signoff` at each corner and sample, in its own folder, with one ngspice thread. Benches that instantiate the sense core simulate its extraction.

| Bench | Form | Figures | Runs |
|---|---|---|---|
| column | Tcl, whole read path from a VDD ramp, logic in d_cosim | t_read_ns, errors, split_mv, cal_cycles, idd_ua and its groups, and the project rows | 5 |
| core_cal | Tcl, sense core with timer, bias, calsw and logic | offset_pre_mv, offset_res_mv, offset_res_cross_mv, cal_code beside nearest_code, the operating point at the strobe | 5 x 20 |
| core_op | core_cal without mismatch | load_dev_pct, cm_dev_mv, sat_margin_mv against a DC operating point | 5 |
| core_psr | Tcl, as core_cal | ripple_shift_mv, cm_shift_mv | 5 x 5 |
| dac | Tcl, forced codes, trip point at all 32 codes | step_mv, range_mv | 5 |
| model | Tcl, the dac bench's searches, then the model in Icarus | offset_error_mv, step_mv, offset_mv, strobe_ns, read_ns | 1 (tt) |
| bias_start | ngspice deck, bias alone | settle_us at ramp_us 1 and 100 | 10 |
| noise | ngspice deck, `.noise` at the window's DC point | preamp_gain, input_noise_uv (an estimate) | 5 |
| logic | Tcl, Verilator testbench around the model and the Icarus reset test | failures, unknown_outputs | 1 |
| flow | Tcl, the stock OpenROAD flow on sky130hd | violations, setup_slack_ns, hold_slack_ns | 1 |
| core_latch | ngspice deck, two drawn cores at +/-10 mV (sense_core configuration) | errors, split_min_mv | 3 |

BENCH_TIMES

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
