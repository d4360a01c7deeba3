.. ---------------------------------------------------------------------
.. 05_reset_resistor_corner.rst  reset time constant below its window
.. ---------------------------------------------------------------------

====================================
Reset time constant below its window
====================================

Cause
-----

With l=68 the reset resistor gave R Cf of 79.7 ns at ss with low passives, under the 80 ns lower bound that keeps the reset-phase lag away from the crossover.

Fix
---

l=69, 69.6 kOhm at tt, R Cf 81 to 156 ns over the corners and crossings.

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
