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

RESULTS_TABLE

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

BENCH_TABLE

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
