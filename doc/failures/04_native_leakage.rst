.. ---------------------------------------------------------------------
.. 04_native_leakage.rst  native sample gate leaking at short length
.. ---------------------------------------------------------------------

==========================================
Native sample gate leaking at short length
==========================================

Cause
-----

The native device at L 0.5 leaked 4.2 nA with 0.5 V across it at fast_hot, which drains a held level within the hold time.

Fix
---

L 0.8, which leaks 0.76 pA per um of width. The kit's native bins cover L 0.5 to 0.908 only.

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
