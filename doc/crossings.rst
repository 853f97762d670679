Crossing runs
=============

The specification's ranges allow corners that the five sign-off corners do not
cover. Each block's shortest bench was run once at these crossings, outside
CI, on the schematic and without mismatch. The slow and cold crossings (ss
and sf at 1.62 V and -40 C) are the sign-off corners ss_cold and sf_cold
themselves, so they are not repeated here. Since commit d009b83 the read path
is judged on the drawn core's extraction, and these crossings have not been
rerun on it; ``signoff/pending`` lists that.

The sense core, timer, calsw and bias were run with core_cal, and the bias
alone with its start-up deck at both ramps. The runs below were made on
commit 2e250bf from a scratch folder, with a model header written from the
kit's own parameter files for each crossing and the bench's run variables set
by hand (SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_HEADER, SIGNOFF_NETLIST). The
corner name given to core_cal was the nearest sign-off corner, which the bench
uses only to check that it is a known one.

``make crossings`` repeats the two supply crossings through ``signoff sim``
with ``--at vdd=1.62`` at ff_hot and fs_hot. That differs from the runs below
in one respect: ff_hot carries the low resistor corner. The column bench is in
that target too, and its runs at the two supply crossings are recorded below.

Sense core (core_cal, nominal)
------------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Residual, mV
     - Load current at strobe against settled
     - Output common mode against settled
     - Smallest saturation margin
     - Result
   * - ff, 1.62 V, 125 C, res and cap typical
     - 1.08 (0.85 at -40 C)
     - 12.3 %
     - 21.1 mV
     - 33.9 mV, auxiliary source
     - calibrates and reads; window_saturation missed
   * - fs, 1.62 V, 125 C, res and cap typical
     - 1.21 (0.79 at -40 C)
     - 20.9 %
     - 44.0 mV
     - -1.6 mV, tail cascode (auxiliary source 22.0 mV)
     - calibrates and reads; all three window rows missed
   * - ff, 1.98 V, 125 C, res and cap high
     - 0.96 (0.86 at -40 C)
     - 5.5 %
     - 9.1 mV
     - 72.9 mV, auxiliary source
     - every row met
   * - ss, 1.62 V, -40 C, res and cap low
     - 0.96 (1.31 at 125 C)
     - 19.5 %
     - 23.8 mV
     - 59.1 mV, input pair
     - every row met

Bias (start-up deck)
--------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle_us at 1 us / 100 us ramp
     - I_T, uA
     - Tail stack cascode margin, mV
   * - ff, 1.62 V, 125 C
     - 0.74 / 0
     - 5.34
     - 54
   * - fs, 1.62 V, 125 C
     - 0.78 / 0
     - 5.90
     - -37
   * - ff, 1.98 V, 125 C, res and cap high
     - 0.58 / 0
     - 4.57
     - 406
   * - ss, 1.62 V, -40 C, res and cap low
     - 0.32 / 0
     - 5.45
     - 151

Column bench at the low-supply hot crossings
--------------------------------------------

The whole read path was run through its column bench at the two fast and hot
crossings with the low supply, on the schematic, after the timer's detectors
were cut (working tree after commit e821560):

``signoff sim signoff/read_path.toml column --corner CORNER --at vdd=1.62 --samples 0 --schematic``

.. list-table::
   :header-rows: 1

   * - Crossing
     - t_read, ns
     - Read errors, other-column, full-pulse, flipped cells
     - Split at the strobe, mV
     - Wordline width, ps
     - Calibration cycles
     - Supply current, uA
   * - ff_hot at 1.62 V (res and cap low)
     - 0.879
     - 0, 0, 0, 0
     - 53.7
     - 20
     - 23
     - 215.2
   * - fs_hot at 1.62 V (res and cap typical)
     - 1.013
     - 0, 0, 0, 0
     - 54.3
     - 43
     - 23
     - 178.1

Both write, calibrate and read the checkerboard without error. The supply
current is not a row there, since the specification states it at the typical
corner only.

What the crossings show
-----------------------

The bias starts within 1 us and the core calibrates to about 1 mV at every
crossing. At the fast and hot crossings with the low supply, the auxiliary
sources and the tail cascode run out of headroom: VOP sits only one lvt load
drop below 1.62 V, and the cascode bias leaves the cascode with no margin at
fs. These cases stay open in ``signoff/pending`` under the key ``crossings``
rather than as rows, because no row of the specification is defined there.
