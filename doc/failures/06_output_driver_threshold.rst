.. ---------------------------------------------------------------------
.. 06_output_driver_threshold.rst  pmos second stage starving the first stage
.. ---------------------------------------------------------------------

==========================================
PMOS second stage starving the first stage
==========================================

Cause
-----

pfet_01v8 at slow_cold needs 1.24 V of source-gate voltage, which left the first-stage outputs 0.38 V and no headroom for the input pair and its tail.

Fix
---

pfet_01v8_lvt output drivers, L 0.75. At L 0.5 their Vsg of 0.29 V at fast_hot pushed the loads out of saturation and the gain fell to 68 dB.

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
