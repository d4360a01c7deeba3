.. ---------------------------------------------------------------------
.. 10_rail_state_under_mismatch.rst  high rail state held under mismatch
.. ---------------------------------------------------------------------

===================================
High rail state held under mismatch
===================================

Cause
-----

With the loads only 1.07 times half the tail, channel-length modulation of the tail with the inputs at VDD overtook them in some mismatch samples, and the high rail state held.

Fix
---

Loads of 40 uA, 1.18 times half the tail. Ten seeds at each corner escaped both rail states.

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
