Design failures
===============

Each failure below was met while the read path was brought up at the typical
corner. The cause and the fix are given, with the scratch run that showed it.
Where a failure is still open, it says so, and the row it threatens is in
``signoff/pending``.

DAC units lost a third of their current
---------------------------------------
The first trim DAC switched its units with one PMOS between VDD and the unit
sources. At 16 uA that switch dropped 20 mV, and the units, which sit close to
weak inversion, lost about 30 % of their current (0.39 uA against 0.5 uA in a
DC operating point at tt). The same mistake on the auxiliary sources cost
about 8 %. The enables were moved to the drain side, where their drop does
not change the current.

Latch decided against its input
-------------------------------
With the SR stage built from NAND gates driven straight from the StrongARM
nodes, the sense core decided the wrong way for inputs of a few mV, at every
code and with the latch inputs swapped too. The NAND gates load LA and LB
unequally, depending on the stored state, so the latch had a hysteresis of
about 4 mV at its own input. Matched inverters now buffer LA and LB, and a NOR
SR stage follows them. After the change, a late strobe gave trip points
within 0.2 mV of the DC analysis.

Tail switch threw the outputs down at turn-on
---------------------------------------------
With the enable switch between the pair's common source and the cascode, the
floating common source (1.42 V) was dumped into the discharged cascode node
(0 V) at turn-on. The common source fell to 0.65 V in 50 ps, both outputs fell
by 0.5 V, and a code-dependent transient of up to 290 mV appeared on the
outputs. With the switch at the bottom of the stack, the tail nodes floated to
arbitrary levels while idle and the tail needed about 1 ns to turn on. The
switch now sits between the cascode and the tail device, so the tail device
rests at zero current with its drain at VSS and the charge moved at turn-on
is small.

DAC drain nodes dumped charge into the outputs
----------------------------------------------
The first DAC also switched its steering off outside the sense window. The
unit drains then floated to VDD and, at turn-on, lagged behind the falling
outputs through the steering switches. The steering now follows the code
alone. Outside the window the outputs float to VDD, so the units carry no
current without an enable of their own.

Code-dependent output capacitance
---------------------------------
The unit drains hang on whichever output their bit selects, so the capacitance
of each output depended on the code. During the common-mode slew at turn-on
this capacitance draws C dV/dt, which made each code step look two to three
times larger at read timing than in a DC analysis. Dummy units (off devices of
the same size) are now steered to the opposite output, so both outputs carry
the same drain capacitance at every code. The units were also shrunk to
W 1, L 1, which brought each output from about 110 fF to 90 fF.

Preamplifier outputs kept the last decision
-------------------------------------------
Once the window closed, nothing drove the preamplifier outputs, which drifted
back towards VDD only through the loads' subthreshold current. Each decision
therefore started where the previous one left off. In the column bench the
split at the strobe came out 4 to 7 mV larger than in the wordline-width
deck, which starts from rest, and the largest split reached 63.9 mV at tt
against a search target of 60 mV. PMOS switches and an equalizer now reset
both outputs to VDD while EN is low. The same run afterwards gave splits of
52.7 to 53.6 mV for a 54.6 mV width deck at tt.

Preamplifier strobed before its common mode settles (open)
----------------------------------------------------------
The auxiliary sources take 80 % of each side's current, so only the remaining
20 % slews the outputs down from VDD when the window opens, into about 90 fF a
side. At tt the outputs are still well above their design point of about
1.23 V at the strobe, 1.63 ns after the window opens. In run 2 (see the
attempts below) the dac bench read an lvt load current at balance of 0.25 uA
at tt, under 0.001 uA at ss_cold and sf_cold, and 8.6 and 12.3 uA at ff_hot
and fs_hot, against the 10 uA designed, with the auxiliary source 12 to 96 mV
out of saturation. The core reads and calibrates correctly at every corner,
because calibration and reads share the timing. But the step is then set by
the strobe time rather than by 2 I_unit / gm, so it does not track over the
corners, and trim_step, trim_range, t_read, offset_residual and supply_ripple
miss at one or more corners. The fix planned next is to bring the outputs to
their operating level before the strobe, either by holding them there while
the window is closed or by cutting the output capacitance further. These rows
are listed in ``signoff/pending``.

Window opening kicks the data lines (open)
------------------------------------------
When the window opens, the input pair's gate capacitance pulls the floating
data lines down by about 150 mV (core_psr bench at tt). During calibration the
calibration switch holds the lines at VDD, so the common mode at the strobe
differs between calibration and reads. The common-mode row (150 mV) moved the
offset by only 0.05 mV at tt, so this is recorded, not yet fixed.

Bias start-up bench fell behind the references
----------------------------------------------
The references of the bias were changed to the units the preamplifier and DAC
now use (auxiliary unit W 4, L 1 and DAC unit W 1, L 1), but the start-up
bench kept the old test mirrors. Its DAC unit mirror then read 0.06 uA, which
the bench takes for a core that never started, and every corner reported the
3 us window. The bench's test mirrors and consumer loads now follow the
references.

Model binning of fingered devices
---------------------------------
A single narrow device with many fingers can fall into a different model bin
than the single-finger reference unit it is meant to copy. In the bias, one
nf=20 device carried 16 % more current than twenty separate W 0.5 units.
Mirrors now use separate devices, or fingers of exactly the reference width.

Attempts on rows not yet met
----------------------------
Each attempt names what was changed, the figure it gave and the run that gave
it. "Run 1" is the whole sign-off of the second commit of this history
(a976dc7), "run 2" that of the third (824e546), both on the schematic, at the
five corners. The other runs were single benches at tt in a scratch folder.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Row
     - Attempt
     - Figure and run
   * - trim_step
     - Strobe 0.98 ns after the window opens, DAC unit IREF/30.
     - 2.9 mV at tt (scratch dac search, codes 15 to 17)
   * - trim_step
     - Strobe 1.30 ns after the window opens.
     - 2.1 mV at tt (same scratch search)
   * - trim_step
     - Strobe 1.63 ns after the window opens.
     - 1.81 mV at tt (same scratch search). Run 1 at ss_cold gave no value,
       because the latch was left unresolved. Run 2 (outputs reset between
       windows): 2.74 mV at sf_cold, 1.77 mV at tt.
   * - trim_range
     - As trim_step.
     - Run 1: no value at ss_cold. Run 2: 23.5 mV at ss_cold, 27.2 mV at tt.
   * - t_read
     - Strobe 1.63 ns after the window opens.
     - Run 1: 3.15 ns at ss_cold, 2.18 ns at tt.
   * - t_read
     - Outputs reset between windows.
     - Run 2: 3.12 ns at ss_cold, 2.18 ns at tt.
   * - read_split
     - Width search aimed at 60 mV.
     - Run 1: 66.4 mV at sf_cold, 63.9 mV at tt.
   * - read_split
     - Outputs reset between windows, search aimed at 55 mV.
     - Run 2: 57.2 mV at sf_cold, 53.6 mV at tt. Met.
   * - offset_residual
     - First cut.
     - Run 1: 21.6 mV at ff_hot sample 6.
   * - offset_residual
     - Outputs reset between windows.
     - Run 2: 36.7 mV at ff_hot sample 9, 11.5 mV at tt (sample 11, at -40 C).
   * - supply_ripple
     - First cut.
     - Run 1: 4.82 mV at sf_cold sample 3.
   * - supply_ripple
     - Outputs reset between windows.
     - Run 2: 4.50 mV at ff_hot sample 5, 2.11 mV at tt.

These rows all trace to the open failures above, mainly the preamplifier that
is strobed before its common mode settles, so the next attempts change the
preamplifier rather than the timing again.
