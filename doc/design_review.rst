Design review
=============

The plan of the read path was reviewed twice before and during the first
transistor-level build, by reviewers who had only the specification and the
plan. Each finding below came with a failing case. The fix is the one the
design now carries, and the last column names the test or run of this project
that covers it. Where that test does not run yet, the row says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 7 22 19

   * - Ref
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The DAC's common-mode current starved the diode loads.
     - At balance each load kept (100 - 80 - 15.5)/2 = 2.25 uA at tt, and the
       loads turned off at the cold corners.
     - serious
     - An NMOS sink of 15.5 DAC units on each output removes the units'
       common-mode current (``trimdac``).
     - dac bench prints the load current at balance at every corner. It reads
       0.26 uA at tt because the outputs have not settled at the strobe, which
       is an open failure in ``doc/failures.rst``.
   * - R2
     - The kit's ``sf`` is fast NMOS with slow PMOS.
     - From ss_cold to sf_cold the pair's margin to the lvt load drop
       shrinks by about 0.1 V, to about zero.
     - serious
     - sf_cold is the headroom corner. The lvt loads are wide at low
       overdrive, and the benches print the pair's saturation margin.
     - core_cal and core_psr at sf_cold (pair margin printed by core_psr and
       the column bench).
   * - R3
     - Every offset trial repeated the calibration.
     - About 2.7 hours of CI on 8 cores.
     - serious
     - ``sense_cal`` has trim_force and trim_code inputs. Each sample calibrates once and
       holds its code for its searches in the same ngspice process.
     - The bench CPU table in the README.
   * - R4
     - The planted DAC fault (MSB of 15 units) failed no row.
     - Codes 15 and 16 coincide, the largest step stays 2 units.
     - serious
     - An MSB of 20 units, which leaves a 10-unit step.
     - Not planted yet. Listed in ``signoff/pending``.
   * - R5
     - A single inverter after each logic output flipped trim and cal_fire.
     - The search ran to a rail and the preamplifier stayed on.
     - serious
     - Every logic output reaches its block through a two-inverter
       ``ctldrv``.
     - column bench at tt (errors, cal_code, idd_ua).
   * - R6
     - One wordline driver could not write or read a checkerboard.
     - Only one cell was ever written.
     - serious
     - Sixteen wordline drivers. All 16 rows are written and read, and the
       load columns hold the opposite phase from the start.
     - column bench (errors, flipped_cells).
   * - R7
     - A wordline pulse with 100 ps edges cannot give a 60 mV split.
     - The narrowest pulse left 200 to 370 mV.
     - serious
     - 20 ps wordline edges, the width found to 1 ps, the wordline peak
       printed beside the split, and the split taken on DL and DLB at the
       strobe.
     - column bench (wl_width_ps, wl_peak_v, split_mv).
   * - R8
     - Three calibration fires in a row merged into one pulse.
     - One decision was sampled three times.
     - serious
     - Each decision has its own half-cycle cal_fire pulse.
     - Logic testbench (three rising edges per bit), column bench
       (cal_cycles).
   * - R9
     - The ripple bench could not reach the worst phase.
     - Inputs from a source at the corner VDD never exceed VDD.
     - serious
     - The inputs are precharged from the rippling VDD and released before
       the window, and one phase puts a falling edge between release and
       strobe.
     - core_psr (checked by the bench for each phase).
   * - R10
     - Calibration could start on an unsettled bias.
     - A wrong MSB leaves up to 16 steps of error.
     - serious
     - rst_n rises 1 us after VDD reaches its value in every bench.
     - column and core benches (VDD ramp), bias_start.
   * - R11
     - The search truncated, leaving up to a full step.
     - The 2 mV stretch row was out of reach by construction.
     - minor
     - A half-step cell steered against the search during calibration only.
     - core_cal (stretch row).
   * - R12
     - The dac bench left out the drawn core.
     - The trim rows would be judged without the latch.
     - minor
     - The dac bench instantiates ``sense_core``.
     - dac bench.
   * - R13
     - Precharge and select lines were driven from bench sources.
     - idd_ua would read about 18 uA low.
     - minor
     - ``ctldrv`` buffers inside the IP drive those lines, with an estimated
       pre_b line load.
     - column bench (idd_ua).
   * - R14
     - A two-vote majority fault cannot be caught by a noiseless model.
     - Every decision agrees.
     - minor
     - The logic testbench gives disagreeing votes (1, 0, 0 and 0, 1, 1).
     - Logic testbench (``make test-logic``). The model bench and the
       planted fault are not built yet.
   * - R15
     - Searches could reuse a failed measure.
     - A stale figure would be printed.
     - minor
     - Each measure clears its vector first and a failed measure is an
       error.
     - ``tests/tcl`` (spicepipe tests).
   * - R16
     - The step floor was too low.
     - 15.5 x 1.61 mV is under 25 mV.
     - minor
     - The step must lie between 1.62 and 2.0 mV.
     - dac bench (step_mv, range_mv).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 7 22 19

   * - Ref
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The trim is set at power-up, but no bench checked the offset after
       the temperature changed.
     - A part with 20 mV offset calibrated at -40 C moves by about 3.6 mV at
       125 C, to 4.4 mV with the half-step residual.
     - serious
     - core_cal keeps each sample's code and measures it at the other
       temperature extreme too (both at tt), in the same ngspice process.
       offset_res_mv is the residual at the run's own temperature and
       offset_res_cross_mv the largest at the other extremes.
     - Row residual_after_temperature_change of this project, and
       offset_residual.
   * - S2
     - DL and DLB kept the last access's data when the column changed.
     - A write leaves DL at 0 V. Charge sharing into the next selected
       bitline pulls it down by about 0.36 V, far more than the 60 mV
       signal.
     - serious
     - ``calsw`` precharges DL and DLB whenever pre_b is low as well as
       during calibration.
     - Row other_column_read of this project: the column bench writes
       column 0, then reads the opposite value from column 1, with the
       selects off between the accesses.
   * - S3
     - Cells that flip under a full wordline pulse were never detected.
     - A write opens 15 load cells with precharged bitlines, and the bench
       read back only the written column.
     - serious
     - The column bench counts every cell whose state changed without being
       written, and applies a full-length read pulse to the accessed column
       before reading it again.
     - Rows load_cell_flips and full_pulse_read of this project.

Review after the first build
----------------------------

The first build's waveforms at the strobe were read at this review, and the
revised plan was checked again by a reviewer who had no part in it. Every
finding came with a failing case from the first build's benches.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 7 22 19

   * - Ref
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The preamplifier was strobed while its outputs slewed from VDD.
     - At the tt strobe the outputs were at 1.576 V and still falling, with
       0.4 uA in each 10 uA load.
     - serious
     - The outputs rest at VOP from a replica load, the loads are opened at
       their sources, and a pre-window phase turns everything on before EN
       opens the equalizer and hold switches.
     - Rows window_load_current, window_common_mode and window_saturation
       (core_cal at every corner, against a DC operating point with the
       window held open).
   * - R18
     - The pair's common source kicked the data lines.
     - Both lines fell 130 to 150 mV before the strobe.
     - serious
     - ``calsw`` holds the lines through the pre-window phase, so the kick
       lands on held lines, and releases them at EN. The common source is
       not held between windows (see ``doc/failures.rst``).
     - core_cal prints dl_drop_mv (window open to strobe). t_read in the
       column bench.
   * - R19
     - Switching the auxiliary sources or DAC units dumped charge.
     - Drain switches dump 12 to 16 fC into an output, source or gate
       switches 70 to 480 fC onto VBP.
     - serious
     - DAC units and sinks never switch. The loads and auxiliary sources
       turn on half way through the pre-window phase, after the tail, and
       MIM steps from the enables cancel the charge on VBN and VBP.
     - The window rows, with vbp_v and vbu_v printed beside their settled
       values. bias_startup for the bias MIMs.
   * - R20
     - Three output time constants did not fit the read time.
     - About 4.4 ns at ss_cold against 3.0 ns.
     - serious
     - Strobe about 1.4 time constants after EN, from delays biased by the
       core. SAE leads the wordline by the pre-window phase.
     - t_read (column bench, every corner). core_cal prints
       strobe_delay_ns.
   * - R21
     - Calibration did not decide under a read's conditions.
     - The lines were held or floated differently from a read.
     - serious
     - The logic's cal_rel releases the lines for each bit, ``calsw``
       releases them at EN as in a read, and column 0 stays selected with
       every wordline off during calibration.
     - offset_residual, residual_after_temperature_change. core_cal prints
       cal_code beside nearest_code.
   * - R22
     - The step did not track the constant-gm core.
     - 1.77 mV at tt against 2.74 mV at sf_cold.
     - serious
     - The pair is made of the core reference device (W 1, L 1) at its
       current per width, and the DAC unit is IREF/24.
     - trim_step and trim_range (dac bench, every corner).
   * - R23
     - The DAC unit was in weak inversion.
     - About 0.8 LSB of spread at the 15 to 16 carry.
     - serious
     - Units of W 1, L 4 in strong inversion.
     - ``make dac-mismatch`` (largest step over five samples at tt, outside
       CI). offset_residual.
   * - R24
     - A systematic offset shrinks the trim range.
     - Claimed 23.1 mV at 1.62 mV a step.
     - minor
     - Partly wrong, because the range is measured from the middle of codes
       15 and 16. The systematic offset stays under 2 mV.
     - offset_pretrim (printed). core_cal without mismatch at every corner.
   * - R25
     - The supply-current budget missed the window's length.
     - 131.9 uA measured with no breakdown.
     - minor
     - The window closes once the latch has decided, and the column bench
       prints the current of each block group.
     - supply_current and the idd_*_ua figures of the column bench.
   * - R26
     - CI passed 30 minutes.
     - About 340 CPU-minutes with the column bench at 18 to 22 minutes.
     - minor
     - The column bench takes larger steps through the ramp and
       calibration.
     - CI time in the README.

Third review, after the drawn core
----------------------------------

The drawn core's netlists, extraction and runs were reviewed with a scratch
operating-point deck of the bias over 20 mismatch samples. R29, R30, R33, R34
and R36 are carried by the redraw of the core and the supply-current work, and
their rows stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 7 22 19

   * - Ref
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The load current is a small difference of two badly matched mirrors.
     - I_T from 2.72 to 6.15 uA and each load from 1.5 to 15.6 uA over 20
       samples at tt, with single 1 um^2 references.
     - serious
     - The bias is rebuilt from series-parallel composites of the unit: a
       16-unit reference, a 16-unit VBP diode fed by its own copy of the
       reference, a long core mirror and 0.16 V across the core resistor.
     - bias_current_match (bias_match deck, 20 samples at every corner),
       which prints each side's load and their spread.
   * - R28
     - No row saw a mismatch sample's window.
     - core_cal copied a sample's strobe point into its settled figures.
     - serious
     - core_cal takes each sample's settled point in its own ngspice
       process, with the timer's outputs and the lines held through 1 Ohm.
     - window_load_current_samples and window_common_mode_samples (core_cal,
       20 samples at every corner).
   * - R29
     - The drawn outputs carry twice the planned capacitance.
     - 73 fF of wiring on each output, most of it on the sink rows.
     - serious
     - The sinks stand behind one cascode a side as four long fingers, and
       the DAC dummies are long fingers. The wiring fell to 46.7 and 47.0 fF.
       The compact redraw is still to come.
     - core_op prints each output's wiring and time constant. No row holds
       the wiring yet.
   * - R30
     - The load's transconductance is a fifth of the pair's.
     - tau near 2 ns against a strobe 0.9 to 1.7 ns after EN.
     - serious
     - Not fixed. core_cal and core_op now measure the time constant from a
       small step with the window held open.
     - tau_ns and strobe_tau_ratio, printed. t_read.
   * - R31
     - Nodes behind conducting switches ride on the outputs.
     - AN, AP, the D and E nodes and the half-step node add 30 to 70 fF.
     - serious
     - The measured time constant counts them.
     - tau_ns, printed by core_cal and core_op.
   * - R32
     - A 1% ratio budget cannot be met by the bias alone.
     - The auxiliary arrays leave each load about 10% sigma with a perfect
       bias.
     - serious
     - The row holds I_T only and prints the load spread. Saturation is
       judged without mismatch and printed for each sample.
     - bias_current_match, window_saturation, core_cal's margin figures.
   * - R33
     - The supply budget cannot be reached by removing wiring.
     - The schematic already drew 152.0 uA.
     - serious
     - Not taken up yet.
     - supply_current.
   * - R34
     - The results table showed the smallest offset before trim as the worst.
     - 0.184 mV at tt against about 13 mV in the plot of the same run.
     - minor
     - Not taken up yet.
     - None yet.
   * - R35
     - CI ran past the landing's limit.
     - A clean clone of commit 4aea77b spent 7,365 s in the read-path rows
       alone, the dac bench ran out of its 30 minutes at two corners, and
       the DAC fault reran the dac bench at five corners.
     - serious
     - Core trials start from a settled code and end at the latch decision,
       searches start from the latch threshold of the last search, old plots
       are dropped, and the DAC fault is aimed at the model bench.
     - CI time and each bench's CPU minutes in the README.
   * - R36
     - The drawn core is far larger than the column it reads.
     - sense_core.area_um2 = 27,292.
     - serious
     - Not taken up yet. The long fingers and the latch keeper brought it to
       31,720.
     - sense_core.area_um2, printed by the sense core's configuration.
   * - R37
     - The calibration rounded one code high.
     - One code above the nearest in 55 of 100 samples.
     - serious
     - The latch's tail floated while its clock was low and recharged for
       microseconds through the input pair, so a read after a long idle saw
       another offset than the calibration's decisions 20 ns apart. A small
       keeper from VBN settles the tail within a few ns.
     - calibration_miss (mean signed miss over core_cal's 20 samples at every
       corner).
   * - R38
     - Each SEL port was one net with its buffer's output.
     - Behind a buf_2, column 0 stayed unselected at tt (11 read errors).
     - serious
     - Buffer outputs renamed.
     - select_level, with kit buffers on every input of the column bench.
   * - R39
     - The bias stayed off after a 1 us supply interruption.
     - sf_cold: 7.33 us to settle; calibration ended at code 31.
     - serious
     - Start-up compares VBN's reference current with IREF/96.
     - bias_restart, restart_calibration, bias_start_loaded.
