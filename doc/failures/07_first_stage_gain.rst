.. ---------------------------------------------------------------------
.. 07_first_stage_gain.rst  first-stage gain too low at the output extremes
.. ---------------------------------------------------------------------

===============================================
First-stage gain too low at the output extremes
===============================================

Cause
-----

An LVT pair alone has gm/gds near 60, which left about 70 dB of open-loop gain at vcm +/- 0.5 V and no margin at fast_hot.

Fix
---

A cascode on the pair whose gate tracks the tail node (5 uA through a diode and 40 kOhm), so the pair keeps 0.2 V at every corner. Gain is 73.8 to 79.6 dB over vcm +/- 0.5 V (ota_gain).

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
