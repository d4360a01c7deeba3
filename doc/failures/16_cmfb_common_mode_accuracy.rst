.. ---------------------------------------------------------------------
.. 16_cmfb_common_mode_accuracy.rst  common-mode error failing the psrr check
.. ---------------------------------------------------------------------

=====================================================
CMFB common-mode error failing the operating-point check
=====================================================

Cause
-----

In the psrr bench the summing nodes reach their operating point through a
100 MOhm path from the outputs, so they sit at the output common mode.
The CMFB holds that common mode -20 mV from vcm at slow_cold and +21 mV
at fast_hot, plus about 15 mV sigma from mismatch, because its 1/5
attenuator multiplies the sense pairs' drain-voltage difference and
offset by five. In the CI run of commit a7ba045, slow_cold samples 3 and
13 put the summing nodes 58.7 and 63.0 mV below vcm, beyond the 50 mV of
the check, and those two runs gave no figure.

Fix
---

Not mended yet. The check stays as it is, and the supply-rejection row
stands in signoff/pending with these figures. The mend is on the CMFB:
matching the drain voltages of the sense and reference pairs and larger
sense devices, or a lower attenuation with wider degeneration.
