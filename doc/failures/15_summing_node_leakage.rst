.. ---------------------------------------------------------------------
.. 15_summing_node_leakage.rst  bench dc path moving the summing nodes
.. ---------------------------------------------------------------------

======================================
Bench DC path moving the summing nodes
======================================

Cause
-----

The plan's 1 GOhm DC path across Cf in the AC benches let gate and junction leakage move the summing nodes 86 mV at tt and 160 mV at 85 C, beyond the 50 mV check, so the operating point was not the circuit's.

Fix
---

100 MOhm, noiseless, whose pole near 1 kHz lies where the CDS weight is below 1e-4.

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
