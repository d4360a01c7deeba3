.. ---------------------------------------------------------------------
.. 09_cmfb_false_operating_point.rst  diode-loaded cmfb output saturating
.. ---------------------------------------------------------------------

===================================
Diode-loaded CMFB output saturating
===================================

Cause
-----

A diode-loaded CMFB output stage saturated with one sense pair overloaded, which gave a false operating point at +/-0.5 V a side and a large static common-mode error. A folded two-mirror version then spread the common-mode error to +/-100 mV under mismatch.

Fix
---

A single PMOS mirror onto a high-impedance cm_ctrl, with a series 120 kOhm and 4 pF zero near 330 kHz. The error is +/-21 mV systematic and about 15 mV sigma (cmfb_stb, mismatch runs outside CI).

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
