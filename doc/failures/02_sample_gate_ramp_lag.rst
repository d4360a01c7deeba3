.. ---------------------------------------------------------------------
.. 02_sample_gate_ramp_lag.rst  held levels bent by ramp tracking
.. ---------------------------------------------------------------------

=================================
Held levels bent by ramp tracking
=================================

Cause
-----

C_R and C_S track an output that ramps through both samples, so each held level lags by the slope times the gate resistance times 1 pF. An LVT gate near threshold at mid-rail at slow_cold bent the CDS transfer by about 1% of full scale. Widening the gate added injection.

Fix
---

The sample gates use the native nfet_03v3_nvt (L 0.8) beside a PMOS LVT of 1.2 times its width, 1.2 to 2.4 kOhm over vcm +/- 0.45 V. The nonlinearity fell to 0.11% at slow_cold (cds_switch).

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
