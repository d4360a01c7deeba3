.. ---------------------------------------------------------------------
.. 16_cmfb_common_mode_accuracy.rst  common-mode error failing the psrr check
.. ---------------------------------------------------------------------

========================================================
CMFB common-mode error failing the operating-point check
========================================================

Cause
-----

In the psrr bench the summing nodes reach their operating point through a
DC path from the outputs, so they sit at the output common mode. The
CMFB held that common mode -20 mV from vcm at slow_cold and +21 mV at
fast_hot, plus about 15 mV sigma from mismatch, because its 1/5
attenuator multiplies the sense pairs' drain-current difference and
offset by five. The sense halves' drains sat on cm_ctrl and the
reference halves' on the mirror diode, 0.32 V apart at slow_cold and
0.35 V the other way at fast_hot. In the CI run of commit a7ba045,
slow_cold samples 3 and 13 put the summing nodes 58.7 and 63.0 mV below
vcm, beyond the 50 mV of the check, and those two runs gave no figure.

Attempts
--------

Each attempt was run with signoff sim on the psrr bench at slow_cold,
20 seeds, reading the summing-node offset at 0.39 V of swing on both
sides (40 values), and cmfb_stb for the margin. A sensitivity run with
the mismatch of one device group at a time showed the sense pairs, the
tails, the OTA and the mirror each near 5 to 7 mV sigma, the follower
and the poly resistors near 5 mV.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Change
     - Summing-node offset
     - CMFB margin, worst
   * - Mirror L from 3 to 8 um
     - -18.2 mV nominal
     - not run
   * - Native cascodes with their gates on cm_ctrl, mirror W/L 4
     - -48.0 to 20.8 mV, 17.1 sigma
     - 55.2 deg
   * - Also sense pairs at four times the area
     - -43.1 to 15.0 mV, 14.9 sigma
     - 42.7 deg, refused
   * - Also the mirror at four times the area
     - -34.9 to 11.3 mV, 11.2 sigma
     - 34.0 deg, refused
   * - Native cascodes and 20 kOhm mirror source resistors
     - -45.7 to 20.4 mV, 16.0 sigma
     - 54.3 deg
   * - Also tails, follower and pairs larger
     - -43.9 to 10.2 mV
     - 50.7 deg, refused
   * - Native cascodes, mirror resistors and bench DC paths of 10 MOhm
     - -31.2 to 17.6 mV, 11.9 sigma
     - 54.3 deg
   * - As built: 15 kOhm mirror resistors, OTA and CMFB drawn and
       extracted, all three corners (full run in a clean clone of
       commit f6076d7)
     - -33.2 to 27.2 mV
     - 52.7 deg, after failure note 21

Larger sense pairs load the attenuator taps, and a larger mirror adds a
pole at its diode, so both cost the common-mode loop more margin than
its 50 degree row allows.

Fix
---

Native cascodes with their gates on cm_ctrl hold the drains of all four
sense devices one native Vgs below cm_ctrl, so the pairs see equal drain
voltages at every corner, and the mirror has 15 kOhm source resistors,
the value that centres the remaining error between slow_cold and
fast_hot (10 kOhm gave -6.3 and +6.8 mV, 20 kOhm -8.0 and +5.1 mV with
the OTA drawn). The drawn CMFB's own row reads 1.7, 6.9 and 7.5 mV at
tt, slow_cold and fast_hot against its 10 mV. The bench DC paths went from 100 to 10 MOhm: the leakage of
the cells and gates at 85 C had moved the summing nodes 18 mV off the
outputs through 100 MOhm, a bench artefact that the check counted.
