.. ---------------------------------------------------------------------
.. 11_noise_miller_capacitor.rst  ctia noise over budget with a small miller capacitor
.. ---------------------------------------------------------------------

====================================================
CTIA noise over budget with a small Miller capacitor
====================================================

Cause
-----

With Cc of 1.5 pF the CDS-weighted noise read 0.55 mV against 0.40 mV. With GBW = gm1 / (2 pi Cc) the noise bandwidth and gm1 cancel, so the noise goes as 1 / (beta Cc).

Fix
---

Cc of 4.4 pF with gm1 scaled to keep 24 MHz. The budget now sizes Cc first (python3 -m gaucorr.budget).

Figures are from the schematic, run outside CI during the design on the benches named here or in the datasheet, Section 6.
