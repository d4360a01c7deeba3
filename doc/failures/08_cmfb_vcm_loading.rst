.. ---------------------------------------------------------------------
.. 08_cmfb_vcm_loading.rst  attenuators collapsing vcm at start-up
.. ---------------------------------------------------------------------

======================================
Attenuators collapsing vcm at start-up
======================================

Cause
-----

The CMFB's 1 MOhm attenuators first returned to vcm itself. At start-up the outputs sat away from vcm and pulled the 0.5 MOhm divider of the bias block down, and the loop held a low state.

Fix
---

The attenuators return to a follower copy of vcm inside the CMFB, so vcm sees gates only.

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
