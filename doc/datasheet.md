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

The wordline pulse must leave a split of at least 60 mV at the strobe and no more than the cells can restore. The column bench finds the pulse width at each corner (about 12 ps at tt with 20 ps edges at the cells).

## Power-up and calibration

1. Ramp VDD and IREF. The bias settles within 1 us of the supply reaching its value.
2. Hold rst_n low until at least 1 us after VDD has reached its value.
3. During calibration keep one column selected with PRE_B high and every wordline off, so that each decision sees the capacitance of a read.
4. Release rst_n. The search starts at code 10000, takes three decisions per bit and finishes 23 clock cycles after the release, when done rises and cal falls. The specification allows 40 cycles.

During calibration one unit of the DAC is steered against the search, so the search rounds to the code whose trip point lies nearest zero rather than truncating. Each decision is taken under a read's timing, because the logic releases the data lines with cal_rel before its own cal_fire pulse, as precharge is released before a read.

To override the trim, hold trim_force high and apply the code on trim_code. The override acts directly while rst_n is low and through a two-flop synchroniser afterwards. Releasing trim_force starts a new calibration. trim always reads back the code in use.

## Results

<!-- results table, written by doc/results_table.py -->
<!-- end of results table -->

## Supply current

SUPPLY_TABLE

## Noise

The noise bench takes the preamplifier at its DC operating point with the window held open at code 16 and runs `.noise` from 1 kHz to 20 GHz. It refers the integrated output noise to the input through the DC gain. NOISE_FIGURES This is an estimate, because ngspice has no periodic noise analysis: the preamplifier is biased only during the window and the latch samples it about 1.1 ns after EN, which passes less bandwidth than the full single pole, so the figure is pessimistic. It is small beside the 60 mV split of a read and the 4 mV residual offset, but it adds to the residual during calibration, where each of the three votes of a bit is a single decision.

## Plots

![Offset before and after calibration](offset_trim.png)

![Trim transfer](trim_transfer.png)

![A read at tt](read_wave.png)

![Sense core layout](sense_core_layout.png)

## Limits of what was verified

Every figure in the results table comes from a simulation in ngspice with the PDK's models, at the five corners of the table and with the mismatch samples that the specification asks for. Note the following limits.

- The sense core in the read path is its Magic extraction, with wiring capacitance only and no wire resistance. Every other block is a schematic with junction areas and estimated wire loads. No other block is drawn.
- Mismatch is simulated on the sense core benches only (core_cal with 20 samples, core_psr with 5, at each corner). The column bench and the dac bench run without mismatch. The DAC's largest step over mismatch was run on the schematic only.
- Noise is an estimate from `.noise`, as above. Transient simulations are noiseless, so a decision near balance is always repeatable in simulation, and the logic's majority vote is exercised with a model that gives disagreeing votes.
- Antenna rules and metal density of the drawn core are not checked, and the core has no LEF view.
- The calibration logic is checked in simulation and through the stock flow, not in silicon timing with the read path.
- Supply crossings outside the five corners are recorded in `doc/crossings.rst`. At the fast and hot corners with a 1.62 V supply the auxiliary sources and the tail cascode lose their headroom.
