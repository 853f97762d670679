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

Preamplifier strobed before its common mode settles (open)
----------------------------------------------------------
The auxiliary sources take 80 % of each side's current, so only the remaining
20 % slews the outputs down from VDD when the window opens, into about 90 fF a
side. At tt the outputs are still near 1.58 V at the strobe, 1.63 ns after the
window opens, where the design point is about 1.23 V. The lvt loads then carry
about 0.26 uA instead of 10 uA and an auxiliary source is out of saturation by
about 50 mV (dac bench at tt). The core still reads and calibrates correctly at
tt, because calibration and reads share the timing, and the step and range rows
pass there. But the step then depends on the strobe time rather than on
2 I_unit / gm, so it will not track over the corners. The fix planned next is
to hold the outputs at their operating level while the window is closed, or to
cut the output capacitance further. This is listed in ``signoff/pending``.

Window opening kicks the data lines (open)
------------------------------------------
When the window opens, the input pair's gate capacitance pulls the floating
data lines down by about 150 mV (core_psr bench at tt). During calibration the
calibration switch holds the lines at VDD, so the common mode at the strobe
differs between calibration and reads. The common-mode row (150 mV) moved the
offset by only 0.05 mV at tt, so this is recorded, not yet fixed.

Model binning of fingered devices
---------------------------------
A single narrow device with many fingers can fall into a different model bin
than the single-finger reference unit it is meant to copy. In the bias, one
nf=20 device carried 16 % more current than twenty separate W 0.5 units.
Mirrors now use separate devices, or fingers of exactly the reference width.
