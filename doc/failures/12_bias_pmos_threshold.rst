.. ---------------------------------------------------------------------
.. 12_bias_pmos_threshold.rst  pmos bias line too low for a matched cascode
.. ---------------------------------------------------------------------

============================================
PMOS bias line too low for a matched cascode
============================================

Cause
-----

pfet_01v8 at w=16 l=1 has a threshold near 1.03 V at tt and 1.15 V at slow_cold, which puts vbp at 0.38 V at slow_cold. A matched PMOS cascode would need a gate near 0.07 V.

Fix
---

An LVT PMOS cascode with its gate from an LVT replica. The unit currents hold within 1% over the corners (bias_op).

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
