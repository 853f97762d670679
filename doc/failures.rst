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

Preamplifier strobed before its common mode settles
---------------------------------------------------
The auxiliary sources take 80 % of each side's current, so only the remaining
20 % slewed the outputs down from VDD when the window opened, into about 90 fF
a side. In the first build's run 2 the dac bench read an lvt load current at
balance of 0.25 uA at tt and under 0.001 uA at ss_cold and sf_cold, against
the 10 uA designed, and the step, range, residual, ripple and read time all
followed the strobe time. The window now opens on a preamplifier that is
already at its operating point: the outputs rest at VOP from a replica load in
the bias block, the loads are opened at their sources between windows, and a
pre-window phase turns the tail, loads and auxiliary sources on before EN
opens the equalizer and the hold switches. The failures below were met on the
way there.

Window opening kicks the data lines
-----------------------------------
When the tail turned on, the pair's common source fell by about 0.5 V and
pulled both floating data lines down by about 150 mV (core_psr bench at tt,
first build). Holding the common source at a replica level between windows
does not work, because with the outputs held at VOP and the inputs at VDD the
pair then conducts its full window current into the holding node. ``calsw``
instead holds the lines through the first half of the pre-window phase, so the
kick lands on held lines. The common source rests at about VOP between
windows and still falls by about 0.45 V at tt, but the lines move by at most
19 mV from the window's opening to the strobe over the five corners (nominal
core_cal on the circuits of commit 2e250bf, dl_drop_mv), most of it at
sf_cold.

Tail turn-on collapsed the cascode bias
---------------------------------------
In a first scratch transient of the new preamplifier, with ideal current
sources standing in for the bias, the cascode's source fell from about 0.9 V
to 0.35 V at turn-on and pulled VBC down through the cascode's gate
capacitance from 1.19 V to 0.75 V. The tail then carried 35 to 45 uA instead of
100 uA. With the bias block's MIM on VBC the dip is about 30 mV and recovers
before EN.

Switched current sources kicked their bias nets
-----------------------------------------------
With the DAC units and sinks enabled only in the window, their drains swung
from the rails to the outputs at each turn-on and moved VBU down by 55 mV and
VBS up by 58 mV through their gate-drain capacitance. The DAC units then
carried 50 % more current and the sinks 150 % more, and the load current at
the strobe read 16.6 uA against 9.0 uA in a DC analysis. The units and sinks
now run all the time, and outside the window the held outputs take their
current. The tail and auxiliary sources still switch. They lifted VBN by
about 18 mV and pulled VBP down by about 11 mV, which MIM steps from PRE_EN_B
and PRE_EN now cancel to within about 1 mV at tt.

Auxiliary sources outran the tail
---------------------------------
With the auxiliary sources, loads and tail enabled together, the auxiliary
sources pushed 80 uA into the held outputs for about 0.5 ns while the tail was
still pulling the common source down, and the outputs rose to 1.52 V against
1.30 V. PRE_EN_B now falls half way between PRE_EN and EN, from a delay
stage biased like the others, and rises only after PRE_EN has fallen at the
close.

Hold switches opened at the cold corner
---------------------------------------
With PMOS hold switches, the outputs sat at 0.60 V between windows at
ss_cold against a VOP of 0.95 V, because VOP lies within a threshold of both
rails at 1.62 V and -40 C. A transmission gate still left them at 0.73 V. The
hold switches and the equalizer are now pfet_01v8_lvt, and the outputs rest
within 3 mV of VOP.

Trip point followed the strobe time
-----------------------------------
With the data lines released at EN, the trim current had already set the
equalized outputs apart by the time the split arrived, since the equalizer
and hold switches carry the trim current through the pre-window phase while
the held lines carry no split. The dac bench then read steps of 1.77 to
2.72 mV at the low codes at tt against 1.86 mV in a DC analysis, with the
smaller bits weighing up to 45 % more than their units. ``calsw`` now releases
the lines when PRE_EN_B falls, half a pre-window phase before EN, so the split
and the trim current act on the same equalized outputs. Transient trip points
at codes 0, 1 and 16 then agreed with the DC ones within 0.1 mV (scratch runs
at tt).

One calibration release per bit
-------------------------------
The logic fires the three decisions of a bit on consecutive clock cycles, so a
cal_rel that falls after one pulse and rises before the next cannot exist.
cal_rel therefore stays high across the three decisions of each bit, five
releases in a run. ``calsw`` holds the lines whenever PRE_EN_B is high, so
the lines are still restored to VDD between the decisions.

Timer too slow at -40 C
-----------------------
The delays follow the core current, which falls at -40 C. In a tt sample
moved to -40 C the strobe came 3.5 ns after SAE and SAE, 3.4 ns long in the
core benches, fell first. SAE is now 5 ns long in the core benches.

Operating point after a temperature change
------------------------------------------
At fs with 1.98 V, moved to -40 C for the temperature-change residual, every
gmin and source stepping failed and the transient operating point did not
finish in 18 minutes of CPU time, because the idle preamplifier nodes hang on
leakage. The core benches now give every node a 100 GOhm shunt (18 pA at
1.8 V), and the bench code accepts an operating point that a later method
completed.

Timer detectors conducted through their ramps
---------------------------------------------
The timer drew 38.7 uA at 100 M reads/s, and a per-device charge count of
the timer at tt (scratch deck with the bias, sense core and calsw as loads)
put about 9 uA in the four ramp detectors. Each detector is an inverter whose
input ramps slowly through its threshold, so both of its devices conduct for
most of the ramp. The detectors were cut to W 1 and 0.42 at the same skew,
the ramps run on one core unit with smaller capacitors, and the delays were
set again to within 5 ps of EN at tt. The timer now draws 31.8 uA. The strobe
comes 1.11 ns after EN at tt instead of 1.06 ns, and 0.81 ns at ff_hot
against 0.83 ns, so the strobe still follows the core.

Drawn core carried three times the output capacitance
------------------------------------------------------
The first drawn core placed every row of the preamplifier, DAC and latch
along one long stack with a routing channel on its left. Its extraction gave
each output about 100 fF of wiring and each DAC node 30 to 45 fF, against
about 90 fF of device capacitance on an output in the schematic, and the
latch on it decided wrongly at tt and ff_hot for a 10 mV input. The layout was
redrawn mirror-symmetric about one axis, with the latch on the output rows,
the steering switches beside the outputs and every twin net on mirrored
tracks. The outputs now carry about 71 fF each, equal within 0.7 fF, and the
largest DAC node 18 fF (``signoff extract signoff/sense_core.toml
sense_core``). That is still twice the wiring aimed at.

VBP bus beside PRE_EN_B
-----------------------
In the redrawn core the VBP and PRE_EN_B trunks ran side by side down the
whole stack, 25 fF of coupling. PRE_EN_B falls as the window opens, which
pulled VBP 41 mV down at the strobe, so the auxiliary sources pushed the
outputs 90 mV above their settled common mode and the loads carried half
their current (core_op at tt on the extraction). Bias trunks and buses now
keep the wide spacing of the twin nets. The coupling is gone, and core_op on
the extraction gives 8.1 %, 10.1 mV and 145 mV at tt and 5.2 %, 8.2 mV and
86 mV at ff_hot for the three window rows.

Drawn latch still resolving at the window's end
-----------------------------------------------
At sf_cold the drawn latch, with about 18 fF of wiring on each regenerative
node, had not reached the rails when SAE fell in a trip-search trial. Its
input common mode there is only about 0.8 V, so the input pair discharged X1
and X2 over about 1 ns, and LA and LB then met near 0.8 V, where the plain
regenerative n devices are barely on. In a scratch deck of one such trial on
the extraction (code 15, 4.5 mV at the lines), LA and LB were 0.1 V apart
2 ns after LCLK, and SAE fell before they reached the rails, which left Q and
QB at 0.52 V. Low-threshold n devices in the regenerative pair alone decided
1.9 ns after LCLK, and with a low-threshold input pair as well 1.1 ns. Both
pairs are now low-threshold devices, and the same trial decides (core_op at
sf_cold on the extraction, commit d009b83).

Slow rising Q on the drawn core
-------------------------------
In the first whole sign-off run with the extraction in the read path (a clean
clone of commit d009b83, stopped once the column bench had run), every read
that should give 1 gave 0 at tt, ss_cold, sf_cold and fs_hot. The column bench
reads Q 0.8 ns after LCLK, and Q was then still rising through 0.5 to 0.74
V: the StrongARM had decided within 0.3 ns, but SA and SB carry about 13 fF of
wiring, QB had to fall through a minimum n device before the series p devices
could lift Q, and Q carries the bench's 5 fF. With the buffers on LA and LB
and the whole SR stage at twice their widths, Q crossed half the supply
0.65 ns after LCLK instead of 0.8 (a scratch copy of the tt width deck, with
the extraction edited to those sizes). At ss_cold the same path still took
0.70 to 0.75 ns in a scratch copy of that corner's width deck, and a larger
LCLK driver gained only 30 ps there. The 0.8 ns was the bench's own choice,
not the specification's, so the column bench now reads a read's data at the
specification's read time (3 ns) after the wordline rises, when the data
must be valid, and t_read judges the time itself.

Late strobe cut short by the request
------------------------------------
In the CI run of commit 7ebf8e0, ss_cold sample 20 of core_cal gave no value
because its latch was unresolved (Q 0.82 V, QB 0.75 V). Its waveform showed
LCLK rising 4.85 ns after SAE, 0.1 ns before SAE fell: in that sample the
bias current, and with it the tail and the timer's ramps, came out 34 to 42 %
under the sample without mismatch, and the timer follows the core by design.
The core bench held SAE 5 ns whatever the strobe. It now lengthens the
request, once for the whole run, whenever a strobe leaves the latch less
than 2.5 ns, and says so; the same sample then gives a residual of 0.55 mV
(the bench run by hand on that sample's header, schematic). The spread of the
bias current with mismatch, 0.90 to 1.49 ns from EN to the strobe at tt over
20 samples, is left as it is. It moves the read time with the preamplifier's
own speed, and the column bench, which has no mismatch, judges t_read.

Trim step on the drawn core
---------------------------
On the extraction the trip point moved 2.60 mV between codes 15 and 16 at
tt, while a DC analysis of the same netlist gives 1.85 mV. The schematic
showed the same effect at only a few percent at tt. The difference grew with
the output and DAC node capacitance and shrank slowly as the strobe came
later (2.49, 2.40 and 2.32 mV for strobes 1.15, 1.30 and 1.50 ns after EN on
an earlier extraction). The two notes that follow found two of its causes.

DAC code not settled at the window
----------------------------------
Each forced trial steps the trim code 0, 31 and the code within the first
0.7 ns, so that d_cosim sends every bit. On the extraction the DAC's switch
nodes took about 4 ns to settle from those steps: what one code changed on
the outputs before EN fell from 6.9 mV to 3.0 mV over the last ns before EN,
where it settles at 2.1 mV, and the step between codes 15 and 16 read 2.73 mV
instead of 2.35 mV (scratch trials at tt). A read finds a code that has stood
still since calibration, so the core benches now release precharge 4 ns into
each trial instead of 2, which puts EN 5 ns after the steps, where a trial
released at 5 ns had shown the settled value 1 ns before EN.

Trials that carried the code steps
----------------------------------
The 5 ns settle above still left a history in every trial. The steps of the
trim lines held VBP 6 mV above its settled value at the strobe (0.6728 V
against 0.6676 V, core_op at tt on commit 4aea77b), and the higher VBP took
current from the auxiliary sources and gave it to the loads. The window rows
at tt read 2.5 % and 2.0 mV for that reason alone. A trial now starts from an
operating point with the code already on the trim drivers, which a bench
source holds in place of the logic's bridged outputs, so the DAC is settled
when the precharge is released. The same trial then reads 9.4 % and 11.9 mV
(core_cal without mismatch at tt on the working tree after commit 4aea77b),
still inside the rows' limits there, and the trip points moved by 0.1 to
0.17 mV, see the README's comparison of the benches before and after.

Latch slow to leave its balanced state at ss_cold (open)
--------------------------------------------------------
A core trial now ends once one of the latch's buffered nodes SA and SB stands
half a supply above the other, and a trial that has not decided by the time
the request falls is run again with a longer request. At ss_cold some trials
need up to 8 ns of request for that. In ss_cold sample 11 at code 19, 1.5 mV
from the trip point, LA and LB both fell to about 0.71 V within 0.6 ns of the
strobe and stayed there within a few mV of each other for about 4 ns, while
SA and SB both rose slowly to 0.5 V, before the pair separated with a time
constant near 0.9 ns (scratch trial on the working tree after commit
4aea77b). The bench used to read Q and QB once the request had fallen, and
there the SR stage still held the state of the operating point or of an
earlier decision, so such trials were decided by history. That is a likely
cause of the decisions in "Trip decisions that are not monotonic". During
calibration a decision that takes this long is sampled by the logic before
the latch has decided, which can bias the calibrated code at the cold
corners. The latch is not changed yet, because the redrawn core will change
its loads.

Supply ripple started from its low level
----------------------------------------
core_psr started its ripple source at the low level, where the operating
point of each trial was taken, so the mean supply rose by half the ripple at
the first edge, and the bias nets were still settling from that step when the
window opened 20 ns later. The shift at phase 180 read -0.11 mV with that
start and -0.54 mV with the ripple started from its mean (tt sample 1). The
ripple now starts from its mean, and the shift no longer depends on when the
window opens: at tt sample 1 it was 0.944, 0.945 and 0.947 mV at phase 90 and
-0.911, -0.912 and -0.910 mV at phase 270 with the precharge released 5, 10
and 20 ns into the trial (scratch runs on the working tree after commit
4aea77b). The ripple trials now release at 5 ns.

DAC head start through the equalizer
------------------------------------
Before EN the equalizer holds the outputs together, and the DAC's
differential current flows through it. The drop across it is a head start
that the input does not get, because the lines move only as the window
opens. In scratch trials at tt the outputs differed by 2.1 mV between codes
15 and 16 at EN, while the input had built almost nothing, and the step read
at the strobe was 1.81 mV on the schematic and 2.35 mV on the extraction,
whose outputs settle about 2.5 times slower. A 4 um equalizer (two 2 um
halves in opposite directions, so both outputs carry the same diffusion) cut
the head start to 0.6 mV and the step to 1.74 mV on the schematic and 1.95
mV on the extraction in the same trials. In the dac bench on the extraction
the steps around the middle codes are 2.02 to 2.11 mV at tt and up to 3.03
mV at fs_hot (between codes 15 and 16), because the outputs are still
slewing at the strobe there. trim_step stays open for the reason in the
next note.

Drawn core's outputs still slewing at the strobe (open)
-------------------------------------------------------
The drawn core's outputs carry about 71 fF of wiring each, most of it on the
buses of the four sink rows, which span the core's width. Against the
schematic, the input's differential current rises about 3.7 times slower on
them, and the outputs' time constant is near 2 ns where the strobe comes 0.9
to 1.7 ns after EN. At the strobe of a trial at balance the outputs then
still lie 83 mV under their settled common mode at sf_cold (load current
104 % off, input pair 113 mV out of saturation) and 53 mV over it at fs_hot
(core_op on the extraction, commit d009b83). Moving the strobe out by 1.5 of
these time constants would take t_read past 3 ns at ss_cold. The fix is in
the layout: sinks drawn beside the outputs in a compact block, rather than
four rows across the core. It is not done, and the window rows and trim_step
stand in ``signoff/pending`` with their figures on the extraction.

Drawn core in the read path
---------------------------
With the drawn core's layout key in the read path configuration, a whole
sign-off run on a clean clone of commit 52bdb7f was stopped after 42
minutes. By then a core_cal sample took 307 to 465 s against a mean of 140 s
on the schematic (the extraction has 313 devices and about 700 coupling
capacitors, and the trials were 7 ns long), which put the whole run near 160
minutes on eight cores, past the 120 minutes that CI allows. The column
bench's main run also stopped at ss_cold and sf_cold with "Timestep too
small" at 1.61 us. Alone on the machine, a trial on the extraction took 1.9 s
against 1.1 s on the schematic, nearly all of it in evaluating the 315
devices. The benches were made lighter (50 ps largest step, which took 40 %
of the points out of a trial, each code searched once per run, 0.1 mV search
resolution in core_cal and core_psr), and the column bench puts a 100 GOhm
shunt on every node, with which the ss_cold deck ran past 1.61 us in 4.4
minutes. The read path is now judged on the extraction (commit d009b83).

Window common mode at fs_hot after the timer was cut
-----------------------------------------------------
Cutting the timer's detectors for the supply current moved the strobe
against the output's settling (EN to strobe 0.830 ns before and 0.815 ns
after at ff_hot, in the scratch deck of the timer), and the output common
mode at the strobe then lay 39.6 mV from its settled value at
fs_hot against 30 mV (core_op in the CI run of commit 7ebf8e0, schematic).
It was 29.4 mV before. Neither setting meets both rows, since the timer's
current (supply_current) misses by 2 uA even with the cut. The row stands in
``signoff/pending``.

Trip decisions that are not monotonic (open)
--------------------------------------------
In the CI run of commit 499a211, ff_hot sample 1 stopped with "trials around
drive 0.0323 are not monotonic". Rerun from a scratch copy with every trial
printed, the code-15 search at that sample decided 1 at a split of 8.78 mV but
0 at 9.62, 10.12 and 11.12 mV, and 1 again from 10.31 mV, with the latch's
previous decision the same in both cases. The decision therefore depends on
more than the split and the stored Q. The suspects are the idle levels of the
floating tail nodes, from which each transient's operating point starts, and
the charge that the tail puts on VBC at turn-on, which a 10 % change of gm at
the strobe turns into about 1 mV at this sample's 9 mV offset. The bench
refuses such a trip point rather than report it, so the sample gives no value
and the rows of this bench stand in ``signoff/pending`` until it is found.

In the CI run of commit 7ebf8e0, after the timer was cut, ff_hot sample 1 gave
a value, and ss_cold sample 20 stopped instead: its latch was still unresolved
when SAE fell, in a trial near balance (Q 0.82 V, QB 0.75 V). That second
case was a strobe that came 0.1 ns before SAE fell, see "Late strobe cut
short by the request"; the first is not yet explained.

In the CI run of commit e1ffa5f the dac bench stopped the same way at ff_hot,
at code 18, which leaves trim_step and trim_range without a value there. A
scratch grid of trials on that run's netlist decided 0 up to a drive of 2.26
mV, 1 from 2.35 to 2.91 mV, 0 at 3.10 mV and 1 again at 3.47 mV, while the
preamplifier's output at the strobe rose steadily from 7.46 to 8.23 mV. The
latch's threshold sits near 7.8 mV at the preamplifier's output there, and
its decisions scatter within about 0.3 mV of it, which the trip search at a
resolution of 0.05 mV of split meets. The floating latch tail is held by the
keeper now, so that suspect is gone, and the decision still does not follow
the input monotonically this close to balance.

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

Load current set by single-unit references
------------------------------------------
Each load carries 2 I_T as the difference of 10 I_T through the pair and
8 I_T through its auxiliary source, so it moves by five times any error of
the tail-to-auxiliary ratio. With a single 1 um^2 reference device, a single
VBP diode and about 0.1 V across the core resistor, a bias deck over 20
samples at tt gave I_T from 2.72 to 6.15 uA and each load from 1.5 to 15.6
uA. The bias is now built from series-parallel composites of the units, each
level in a well of its own tied to its source, because shared wells moved a
3 x 3 VBP composite 12 % away from an auxiliary unit. The reference is six
levels of six pair units, the VBP diode (four levels of four auxiliary
units) has a branch of its own fed by a copy of the reference, the core
mirror is three long devices, and the core runs at 0.16 V across its
resistor. A first cut with a four-by-four reference left I_T 10.59 % off in
one sample at ss_cold. The composites conduct less at a given drain voltage
than the single tail and auxiliary units, so the VBN copy carries one unit
more than the reference and VBC sits about 110 mV higher, which brings the
load back near 10 uA at tt. The nominal loads are then 3 to 7 % lower at
the cold corners and 7 to 9 % higher at the hot ones than before. In the
bias deck (``signoff sim signoff/read_path.toml bias_match --samples 20`` at
the five corners, in the CI run of commit e1ffa5f) I_T now spreads 2.9 % (sigma) at tt and 3.7 %
at ss_cold, and its largest deviation is 7.48 % (ss_cold sample 19). In 40
scratch samples with mismatch in one part at a time, the preamplifier's own
arrays gave each load 9.6 % and the bias 6.9 % at tt. Each level of parallel
units is one instance with m and mult set to its count, which keeps the
kit's mismatch of the sum and cuts the bias from 117 to 39 devices in every
core trial.

Latch offset followed the time since the last strobe
----------------------------------------------------
The StrongARM tail floats while LCLK is low, and only the input pair's
leakage recharges it. It sits at 1.03 V in a DC operating point, at 0.79 V
10 ns after a strobe and 0.93 V after 400 ns, and its level at the strobe
moves the latch's offset. Every core trial starts from a DC operating point,
which is a read after a long idle, while the calibration decides every
20 ns. At tt the two trip points differed by 0.7 to 1.5 mV of split, about
half a step, and the calibrated code lay one above the code nearest zero in
55 of 100 samples (R37). The half-step cell was checked on the way: it moves
the trip point by 0.42 to 0.55 of a step with the right sign. A keeper of
about 1 uA from VBN (two halves of W 0.42, L 4) now lets the pair settle the
tail within a few ns while LCLK is low. On the same extraction and mismatch
draw (the keeper added after every other device, tt samples 3 and 4), the
residual went from -1.09 to -0.28 mV and from -1.59 to 0.02 mV, and both
samples then calibrated to the code nearest zero. Two resets were tried first
and dropped. A p reset of the tail to VDD cut the pair off until the tail
fell, and the drawn core decided against a 15 mV split at ff_hot in the sense
core's own bench. An n reset from VDD through a local clock inverter left the
tail at VDD after a long idle, since nothing loads it, and decided wrongly at
tt.

Equalizer charge lifts the outputs at EN (open)
-----------------------------------------------
The output equalizer (two lvt halves of W 2) releases its channel charge into
both outputs as EN rises. On the extraction with the cascoded sinks the
outputs jump about 40 mV at EN at tt and fs_hot, and the loads, with a time
constant near 2 ns, have not taken it off by the strobe 1.1 ns later. A dummy
of half the equalizer's width on each output, turned on by a local inverse of
EN, was tried. In core_op (no mismatch) the common mode at the strobe against
its settled value went from 59.6 to 44.8 mV at tt, 98.7 to 91.0 mV at
fs_hot, 95.1 to 79.0 mV at ff_hot and 38.0 to 12.6 mV at ss_cold, but from
3.2 to 32.0 mV at sf_cold. The drawing placed the inverter in the row of
small n devices, which put 55 fF of wiring on EN (2.5 fF before) and 84 fF on
its complement. EN then rose over 0.5 ns instead of 0.1 ns, the window opened
0.2 ns later against the same strobe, and the column bench at tt drew 253.9 uA
(sense core 102.6 uA, timer 74.0 uA). The dummies were taken out again, and
the cancellation waits for the compact redraw, where the inverter can stand
beside the equalizer.

Loads and auxiliary sources turn on just before EN (open)
---------------------------------------------------------
The timer drops PRE_EN_B half way from PRE_EN to EN, so that the auxiliary
sources never push the held outputs up before the tail has pulled the pair's
common source down. On the extraction at tt, PRE_EN rises at 1.0 ns and the
common source falls from its rest level of 1.27 V to 0.85 V over the next
0.5 ns, but PRE_EN_B falls only 0.4 ns before EN. AN and AP, which rest at
VDD behind their open enables, then dump their charge into the outputs
(AN falls from 1.80 to 1.41 V), and the outputs rise from 1.23 to 1.33 V just
as the window opens. With a time constant near 1.9 ns the outputs still sit
45 mV over their settled level at the strobe (core_op at tt), and the load
carries 31 % less than its settled current. Before this commit the same
window row passed at tt only because VOP then lay 81 mV under the settled
level and the two errors cancelled. The common source and the AN and AP nodes
have to rest at their window levels, and the output time constant has to
come down, which is the redraw of the sense core. The window rows stand in
``signoff/pending``.

Cells flipped by the power-up steps at sf_cold
----------------------------------------------
The column bench's main run steps up to 5 ns. At sf_cold the cells leave the
supply ramp barely apart (0.44 and 0.31 V at 70 ns), and the precharge then
lifts the bitlines by about 1 V within 10 ns. In the CI run of commit 74299b0
every cell of every column flipped there, so column 0 no longer held its
set-up pattern and the bench stopped without a value. The same deck run to
300 ns with steps of 1 ns kept every cell. The main run now holds its steps
to 1 ns until 100 ns after the ramp with a source of breakpoints, which costs
about half a minute a corner.

Core samples on the ratio-matched bias
--------------------------------------
The CI run of commit e1ffa5f ran core_cal over 20 samples at every corner with
the composite bias, the cascoded sinks and the latch keeper, each sample
against its own settled point (the run of commit 74299b0 gave the same
figures, since only the column bench changed between them). At sf_cold and fs_hot, against the CI run of
commit eaafa89 on the old bias:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure over 20 samples
     - sf_cold
     - fs_hot
   * - Settled load current, side P
     - 3.31 to 7.84 uA
     - 11.5 to 20.1 uA
   * - Strobe after EN
     - 1.54 to 1.90 ns
     - 0.82 to 0.93 ns
   * - Output time constant, window held open
     - 0.91 to 1.54 ns
     - 1.67 to 2.17 ns
   * - offset_residual
     - 2.65 mV (11.48 mV before)
     - 5.39 mV (3.95 mV before)
   * - residual_after_temperature_change
     - 9.31 mV (9.43 mV before)
     - 15.9 mV (19.6 mV before)
   * - Mean calibration miss
     - -0.30 code
     - 0.20 code

The strobe now spreads over about 0.4 ns at the cold corners and 0.1 ns at
the hot ones, against 0.90 to 1.49 ns at tt in the review's draw, because
I_T holds within 3 %. The settled loads still spread by a factor of two,
which is the preamplifier's own auxiliary arrays. The window rows over the
samples miss at every corner, by 48 to 61 % of load current and up to
112 mV of common mode, for the reasons in "Loads and auxiliary sources turn
on just before EN". At fs_hot one sample's offset before trim lies near the
end of the trim range, and the auxiliary sources are out of saturation at
the strobe.

Column selects tied back to their own buffers
---------------------------------------------
The top level named the outputs of the select buffers sel0 to sel15, beside
the ports SEL0 to SEL15. ngspice folds names to lower case, so each port was
its own buffer's output, and the buffer, which does not invert, held its last
state as a latch. The column bench drove the selects from ideal sources
through 50 Ohm and held the other columns through 0 Ohm, which overpowered
the buffer's output stage and hid the fight.

The column bench now drives every digital input but the wordlines through a
sky130_fd_sc_hd__buf_2 on its own rail. With the wordlines behind one too,
as the bench first stood, on the old top level at tt column 0
reached 0.0007 % of VDD at the strobe (the p gates of the mux stayed off),
the split did not grow with the wordline on and the width search stopped.
Run with the width held at 28 ps, the same bench read every 0 as a 1
(11 read errors) and wrote none of column 0's 16 cells. The buffer outputs
are now mux_sel0 to mux_sel15 and mux_sel_b0 to mux_sel_b15, and the same
bench selects column 0 at 99.86 % of VDD and reads without error (column
bench at tt on the working tree after commit bb1d3c6, by ``signoff sim`` and,
for the held width, by the bench script run with the same settings). The row
select_level holds the drive, and the netlist tests refuse any net spelled in
two cases within one cell.

The wordline inputs keep the bench's 50 Ohm source. The width search sets
the split with a pulse of a few tens of ps, and behind a kit buffer that
width lies where the wordline driver starts to pass the pulse. With a buf_2
at sf_cold the search found 42 ps, the split ran from 42 to 53 mV from read
to read, and one read saw 3.6 mV and took 2.91 ns from wordline to data,
against 2.59 ns on the old bench. With a buf_8 the search found 7 ps for
25.5 mV, and in the main run the same pulse left 0.2 mV and the bench
stopped (column bench at sf_cold, working tree after commit bb1d3c6). Since
the wordline inputs have no buffer of the bench in front of them, each read
raises its wordline by the delay from the SAE source to EN, not from the SAE
port, so the wordline still rises as EN opens.

Bias did not restart after a short supply interruption
------------------------------------------------------
The start-up leg took its gates from VBN: an inverter fed from VBQ drove the
device that pulls VBQ down while VBN was low. With the supply off for 1 us,
the charge left on VBN's capacitor held it near 0.53 V, the inverter stayed
off, and the core crawled out of a low-current state over microseconds. The
bias_restart bench loads the bias as the top level does (the drawn core, the
timer's VBN stages, calsw, the control drivers and the logic in d_cosim) and
turns VDD, the drivers' rail and the reference off for 1 us. On the old bias
it came back within 5 % only 7.33 us after a 10 ns return at sf_cold, 5.18 us
at ss_cold and 2.15 us at tt after a 1 us return, and a calibration released
1 us after the return ended at code 31 with 31 to 34 mV of residual at tt,
ss_cold and sf_cold (``signoff sim`` of bias_restart at the five corners on
commit 32bcbe2). No bench had powered the bias down and up again, and the
start-up deck ramps from 0 V with one tail stack as its load.

The same bench showed the loaded bias slow from zero as well: 1.50 us at
ss_cold and 1.41 us at sf_cold after a 10 ns ramp, and 1.04 us at fs_hot
after 1 us (same run). After the 100 ns ramp from which the core benches
calibrate 1 us later it took 1.45 us at ss_cold and 1.36 us at sf_cold
(bias_restart at ramp_ns=100 on a copy of commit 32bcbe2), so at the cold
corners those calibrations took their first decisions before the bias had
settled. VBC's
feed (I_T/8 into about 0.3 pF), VBU's mirror (IREF/6 into about 1.2 pF that a
fast ramp lifts to VDD) and the VBS filter (46 kOhm with 2 pF, against a sink
mirror that must come within about 1.5 mV) set those times.

The start-up now compares the current that VBN sets in a reference unit with
IREF/96 and pulls VBQ down while it is the smaller, whatever level VBN holds.
A MIM capacitor lifts its output with a fast ramp before IREF has charged the
mirror gates, and a follower lifts VBC while it acts. VBU's mirror carries
IREF/3 and the VBS filter is 11 kOhm. The bias is then within 5 % at most
0.80 us after the supply reaches its value, from zero and after 1 us off, at
ramps of 10 ns and 1 us at every corner, the calibration after the
interruption ends within 1.06 mV (CI run of commit 4e4e10d), and the
start-up deck gives at most 0.53 us. In scratch decks of the same transient
the bias also came back within 0.76 us after 0.1 us and 10 us off. The read
path draws 1.9 uA more at tt, most of it the second sink finger. Tried first,
in scratch decks of the bench's transient without the calibration:

- A comparator of the core mirror's copy against IREF let go as soon as the
  start-up device's own pull met it, with VBN still near 0 V: 1.75 us from a
  1 us ramp at fs_hot.
- A PMOS that charged VBN until the mirror's copy passed the threshold
  conducted only above about 1.2 V of supply at ss_cold, and VBN ran to the
  rail while VBC was still low: 1.28 us from a 1 us ramp at ss_cold.
- VBN's reference against IREF/96 alone: 1.50 us at ss_cold from 10 ns.
- A pull-down on VBU while the start-up acted turned the DAC units fully on,
  and their current lifted VOP through the output holds to 1.45 V.

The VBS filter's length and the VBU mirror's multipliers changed together
the mismatch that the drawn core's devices draw from the seeded sequence: at
sf_cold sample 5 all 59 of the drawn core's devices checked had other
thresholds, while either change alone kept the draws. Each sample of the core
benches is therefore a new draw. On it supply_ripple reads 3.237 mV at sf_cold
sample 5 against 2.919 mV (sample 1) on the old draw, and bitline_cm holds at
every corner (3.991 mV at sf_cold on the old draw; CI run of commit 4e4e10d).
On five other samples at sf_cold (``--seed 100``) the old bias gave 4.625 mV
of ripple shift and 3.841 mV of common-mode shift, and the new one 2.749 and
2.631 mV, so supply_ripple was met by its draw before. The dac bench, which
runs without mismatch, now has a value at ff_hot (trim_range 33.07 mV) and
gives a trim step of 3.887 mV at sf_cold against 2.58 mV before: the steps
from code 12 to 13 and from 14 to 15 are 3.89 and 0.98 mV, with 2.42 mV
between them, as if the trips of codes 13 and 14 lay about 1.5 mV below their
neighbours' line (same run).

Attempts on rows not met
------------------------
Each attempt names what was changed, the figure it gave and the run that gave
it. "Run 1" is the whole sign-off of commit a976dc7 and "run 2" that of
824e546, both on the schematic at the five corners. The first build's other
runs were single benches at tt in a scratch folder. For this build, "core_cal
at the corners" means ``signoff sim signoff/read_path.toml core_cal`` at each
corner with 20 mismatch samples, "nominal core_cal" the same bench without
mismatch from a scratch copy of the project, and "dac at the corners"
``signoff sim signoff/read_path.toml dac`` at each corner, each on the commit
named.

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

   * - trim_step
     - Window at the operating point, lines released at EN.
     - Steps of 1.77 to 2.72 mV at the low codes at tt, 1.86 mV in a DC
       analysis (scratch dac run, commit 7b5a89e).
   * - trim_step
     - Lines released as the loads turn on, dummy DAC units, holds open with
       the loads.
     - 1.91 mV at tt, 1.89 mV at ss_cold, 2.24 mV at ff_hot, 2.21 mV at
       sf_cold, 2.30 mV at fs_hot (dac at the corners, circuits of commit
       7f9a5d0, and the same in the CI run of commit 499a211). The whole
       transfer is 10 to 20 % steeper than in a DC analysis at the last
       three. A smaller unit cannot serve, since ss_cold's range of 28.75 mV
       and fs_hot's step of 2.30 mV leave no scale factor that meets both.
   * - residual_after_temperature_change
     - Window at the operating point, lines released as the loads turn on.
     - 4.89 mV at tt sample 2 (core_cal at tt, commit 3a7aa6b).
   * - residual_after_temperature_change
     - Dummy DAC units, holds open with the loads.
     - 4.51 mV at tt sample 5, 6.13 mV at ss_cold sample 2 (core_cal at tt
       and ss_cold, commit 5e478f0).
   * - residual_after_temperature_change
     - Latch input pair W 4, L 0.5, so the latch offset that the gain at the
       strobe divides shrinks by about 2.
     - 3.68 mV at tt sample 2, now met there, but 6.34 mV at ss_cold sample
       1 and more than 4 mV at ff_hot, sf_cold and fs_hot too (CI run of
       commit 499a211).
   * - window_load_current, window_saturation
     - Loads W 4, hold switches on lvt devices.
     - 14.7 % and 82 mV at sf_cold, but 50.0 mV for the auxiliary source at
       fs_hot (nominal core_cal at the corners, working tree between commits
       7b5a89e and 3a7aa6b).
   * - window_load_current, window_saturation
     - Loads W 3.5, so the headroom splits between the pair at sf_cold and
       the auxiliary sources at the hot corners.
     - 18.7 % and 66.7 mV at sf_cold, 65.2 mV at fs_hot (nominal core_cal,
       same working tree).
   * - window_load_current, window_saturation
     - Dummy DAC units, holds open with the loads, larger latch.
     - 38.4 % and 39.7 mV for the pair at sf_cold (nominal core_cal, circuits
       of commit 7f9a5d0).
   * - window_load_current, window_saturation
     - Auxiliary sources at L 1 (W doubled) so their current follows the core
       reference, a larger VBP cancellation step, holds open at EN.
     - 2.9 % and 60 mV at sf_cold, but 23 % and 34 mV common mode at tt and
       16 mV for the auxiliary source at ff_hot, because the larger
       auxiliary drains dump more charge as they turn on. Reverted (nominal
       core_cal, scratch).
   * - supply_current
     - First build.
     - 131.9 uA at tt (run 2), met.
   * - supply_current
     - This build, no change made for this row yet.
     - 160.2 uA at tt (column at tt on the circuits of commit 2e250bf) and
       158.8 uA in the CI run of commit 499a211, broken down in the README.
   * - supply_current
     - Timer detectors cut to W 1 and 0.42, ramps on one core unit with
       smaller capacitors (timer 38.7 uA to 31.8 uA).
     - 152.0 uA at tt (``signoff sim signoff/read_path.toml column --corner
       tt`` on the working tree after commit e821560, schematic).
   * - supply_current
     - VOP replica at half current (lvt W 0.875, tail unit doubled in series),
       which saves 2.7 uA.
     - Rejected before a column run. A DC analysis of the bias moved VOP up by
       38 mV at ff_hot and 35 mV at fs_hot, which would break the window's
       30 mV common-mode row there (scratch DC decks at the five corners).
   * - trim_step
     - Drawn core, strobe moved from 1.15 ns to 1.30 and 1.50 ns after EN
       (timer capacitor XR2C W 1.6 and 2.2 in scratch copies).
     - 2.49, 2.40 and 2.32 mV between codes 15 and 16 at tt (core_op at tt on
       the first redrawn extraction, scratch copies of the working tree). Not
       kept, because the read time at ss_cold would take the rest of its
       margin before the step reaches 2.0 mV.
   * - window_common_mode
     - Timer detectors cut for the supply current (the second supply_current
       attempt).
     - 39.6 mV at fs_hot, from 29.4 mV (CI run of commit 7ebf8e0, schematic).

   * - trim_step
     - Output equalizer W 4 against the DAC's head start, with the trials'
       code settled and the drawn core in the read path.
     - 2.02 to 2.11 mV around the middle codes at tt and up to 3.03 mV at
       fs_hot on the extraction (``signoff sim signoff/read_path.toml dac``
       at tt and fs_hot on the working tree before commit d009b83).
   * - offset_residual
     - Drawn core in the read path, latch with low-threshold n devices.
     - At most 2.99 mV at tt, ss_cold and ff_hot, but 33.8 mV at sf_cold and
       5.40 mV at fs_hot, where the preamplifier's gain at the strobe falls
       to about 0.5 (whole sign-off run of a clean clone of commit d009b83,
       stopped before it finished).
   * - supply_ripple, bitline_cm
     - Drawn core in the read path, same run.
     - 6.44 mV and 8.43 mV at sf_cold, met at the other corners (at most
       1.79 mV and 0.74 mV).
   * - supply_current
     - Drawn core in the read path.
     - 207.7 uA at tt: timer 55.0 uA and sense core 75.1 uA, against 31.8
       and 44.6 uA on the schematic, for the wiring switched at each read
       (``signoff sim signoff/read_path.toml column --corner tt`` on commit
       6fe412f).
   * - window_load_current, window_common_mode, window_saturation
     - Drawn core in the read path.
     - 104 %, 83 mV and -113 mV at sf_cold, 26 %, 53 mV and 10 mV at fs_hot
       (core_op at those corners on commit d009b83).

   * - ci_time
     - Core trials from a settled code that end at the latch decision,
       searches started from the last latch threshold, operating points
       started from rest voltages, old plots dropped, the ripple started
       from its mean, the column bench's breakdown taken from its main run,
       and the DAC fault aimed at the model bench alone.
     - 2979 s for the whole of ``.ci/run`` on a clean clone of commit
       68210b5 on 8 cores, against the project's 45 minutes (7,365 s for the
       read-path rows alone on commit 4aea77b). The read-path rows took
       2707 s, with 351 CPU-minutes in the benches. The same benches took
       2639 s on a clean clone of commit eaafa89 (2393 s and 313
       CPU-minutes for the read-path rows), so the margin under 45 minutes
       is not yet held from run to run.

   * - bias_current_match
     - Reference of four levels of four pair units, VBP diode on its own
       branch, 0.16 V across the core resistor.
     - 10.59 % at ss_cold sample 8 (``signoff sim signoff/read_path.toml
       bias_match --samples 20`` at the five corners, working tree).
   * - bias_current_match
     - Reference of six levels of six units.
     - 7.48 % at ss_cold sample 19, met at every corner (CI run of commit
       e1ffa5f).
   * - calibration_miss
     - Keeper on the latch's tail, two halves of W 0.42, L 4 from VBN.
     - Met at sf_cold (-0.20) and fs_hot (-0.05) in a scratch run of the
       working tree, and -0.30 at sf_cold, 0.15 to 0.25 at the other corners
       in the CI run of commit e1ffa5f. Before it, tt samples 3 and 4 of the
       same draw calibrated one code high.
   * - offset_residual
     - Ratio-matched bias, cascoded long-finger sinks and the latch keeper.
     - 5.39 mV at fs_hot (sample 14), at most 2.65 mV at the other corners,
       2.65 mV at sf_cold against 11.48 mV before (CI run of commit e1ffa5f).
   * - residual_after_temperature_change
     - The same.
     - 15.9 mV at fs_hot (sample 12) and over 4 mV in 53 of 100 samples,
       against 19.6 mV and 55 of 100 before (CI run of commit e1ffa5f).
   * - window_common_mode
     - Half-width dummies on the outputs against the equalizer's charge.
     - 44.8 mV at tt from 59.6 mV, but 32.0 mV at sf_cold from 3.2 mV, and
       the drawing's EN wiring made the supply 253.9 uA (core_op and column
       at tt on the working tree). Taken out again.
   * - ci_time
     - Bias devices written as m and mult instances, core_op at its run
       temperature only, the time-constant step ended at 1.5 time constants.
     - 2908 s for ``.ci/run`` on a clean clone of commit 74299b0, which
       failed on the column bench at sf_cold (see "Cells flipped by the
       power-up steps at sf_cold") and on two rows that the pending list
       did not yet hold (calibration_miss at sf_cold, and trim_range, which
       had no value at ff_hot). The column bench took 113.5 CPU-minutes
       against 90.8 and core_cal 157.3 against 150.2.
   * - ci_time
     - The column bench's power-up paced at 1 ns.
     - 2546 s for ``.ci/run`` on a clean clone of commit e1ffa5f, exit 0
       (read-path rows 2305 s with about 304 CPU-minutes, faults 208 s).
       Within 45 minutes, but the run of commit 74299b0 with the same core
       benches took 2908 s.
   * - ci_time
     - A kit buffer in front of every digital input of the column bench but
       the wordlines.
     - 2775 s for ``.ci/run`` on a clean clone of commit a8e9ba8, exit 0
       (read-path rows 2582 s with about 340 CPU-minutes, faults 155 s). The
       column bench took 113.4 CPU-minutes against 97.0, and the unchanged
       core benches 8 to 18 % more than in the run of commit e1ffa5f.
   * - ci_time
     - None aimed at the time; the bias of "Bias did not restart after a
       short supply interruption" and its bench of ten short runs.
     - 2523 s for ``.ci/run`` on a clean clone of commit 4e4e10d, exit 0
       (read-path rows 2308 s with about 305 CPU-minutes, faults 175 s).
       The column bench took 98.7 CPU-minutes against 113.4, core_cal 119.3
       against 137.9 and bias_restart 9.0. A clean clone of commit e2b8611
       took 2126 s with the same figures (read-path rows 1990 s, faults
       107 s), so the time still moves by over 15 % from run to run.

The rows still missed are listed in ``signoff/pending`` with their figures.
