.. ---------------------------------------------------------------------
.. 14_bias_iref_open.rst  reference pin left open
.. ---------------------------------------------------------------------

=======================
Reference pin left open
=======================

Cause
-----

The first bias netlist named the reference node apart from its port, so iref drove nothing and the operating point put iref at 101.8 V with every line at 0 V.

Fix
---

The port is the reference node. bias_op checks every line against a voltage window.

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
