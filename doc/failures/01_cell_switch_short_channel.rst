.. ---------------------------------------------------------------------
.. 01_cell_switch_short_channel.rst  cell switch too resistive at minimum length
.. ---------------------------------------------------------------------

===========================================
Cell switch too resistive at minimum length
===========================================

Cause
-----

At slow_cold the cell's nfet_01v8_lvt switch at L 0.15 read 411 kOhm (W 1) and 38 kOhm (W 4) at vcm + 50 mV, against a 50 kOhm limit. The pocket implant raises the threshold of short devices, and with 0.73 V of gate drive the switch sat at threshold.

Fix
---

W 4, L 0.35, which reads 13.3 kOhm at slow_cold and 11.7 to 15.1 kOhm over ten ss_mm seeds (cell_ron).

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
