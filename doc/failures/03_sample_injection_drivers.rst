.. ---------------------------------------------------------------------
.. 03_sample_injection_drivers.rst  sample-gate injection over its allocation
.. ---------------------------------------------------------------------

=========================================
Sample-gate injection over its allocation
=========================================

Cause
-----

A bare transmission gate injects about 3.7 mV/V of output. Half-width dummies cancel it only with fast edges close together, and with inv_2 drivers the signal-dependent part read 0.20, 0.35 and 0.18% at tt, slow_cold and fast_hot against 0.15%.

Fix
---

inv_8 for both the complement and the true gate of shr and shs, which gives 0.04, 0.11 and 0.02% (cds_switch).

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
