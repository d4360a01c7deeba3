.. ---------------------------------------------------------------------
.. 21_cmfb_margin_drawn.rst  common-mode margin lost in the drawn CMFB
.. ---------------------------------------------------------------------

==========================================
Common-mode margin lost in the drawn CMFB
==========================================

Cause
-----

With the OTA and CMFB extracted, cmfb_stb read 49.2 degrees at fast_hot
against the 50 degree row (sign-off run of the models configuration on
commit 6497494, outside CI); the schematic CMFB had read 54.9 degrees with the drawn
OTA. The parasitics of the drawn mirror and attenuator taps add phase
near the 1.5 MHz crossover, which the zero of 120 kOhm and 4 pF did not
cover.

Attempts
--------

Each attempt was drawn and extracted, and cmfb_stb run at the three
corners with signoff sim (worst of vcm and full swing), on the working
tree of commit 6497494 with the OTA and CMFB drawn. The fix then read
52.7, 52.3 and 51.5 degrees at tt, slow_cold and fast_hot with all three
leaves drawn, in the clean-clone run of commit 3b11dd2.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Zero network
     - fast_hot
     - tt
     - slow_cold
   * - 160 kOhm, 4 pF
     - 46.3 deg
     - 46.1 deg
     - 44.2 deg
   * - 90 kOhm, 4 pF
     - 47.3 deg
     - 50.5 deg
     - 51.8 deg
   * - 120 kOhm, 5.3 pF
     - 51.8 deg
     - 52.4 deg
     - 51.2 deg
   * - 120 kOhm, 5.6 pF
     - 52.1 deg
     - 52.6 deg
     - 51.3 deg
   * - 90 kOhm, 5.6 pF
     - 52.1 deg
     - 54.3 deg
     - 54.5 deg
   * - 83 kOhm, 5.6 pF
     - 51.3 deg
     - 54.0 deg
     - 54.8 deg
   * - 100 kOhm, 5.6 pF
     - 52.7 deg
     - 54.1 deg
     - 53.8 deg

Fix
---

100 kOhm and 5.6 pF, three MIM units of 30 um, the largest the kit's
generator draws. The margin stays within 3 degrees of its row: the rest
of the phase comes from the mirror pole, whose larger devices (tried for
matching in failure note 16) cost more than the zero gives back.
