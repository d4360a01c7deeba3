.. ---------------------------------------------------------------------
.. 17_supply_tone_at_held_value.rst  supply tone reaching the held CDS value
.. ---------------------------------------------------------------------

========================================
Supply tone reaching the held CDS value
========================================

Cause
-----

Read at the held CDS value with the outputs 0.39 V a side from vcm, the
1 MHz VDD tone came through at 44.3 dB at slow_cold (nominal), against
47.6 dB when the old bench read ctia_p - ctia_n at rest. Two paths were
found by reading the tone at each node of the integrating phase.

* The Miller capacitors returned to the driver gates. At 1 MHz they tie
  each gate to its output, so the PMOS driver acts as a diode to VDD and
  the outputs followed VDD at -2.6 dB as common mode.
* Each sample capacitor went to ground through its own gate. With the
  outputs apart, the two gates' on-resistance differed by about 1.3 kOhm,
  which turned that common-mode tone into a differential one at -44 dB.

Attempts
--------

Each attempt was run with signoff sim on the psrr bench, 20 seeds,
on the working tree between commits ab3de71 and 57e0d13 (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - slow_cold
     - tt
     - fast_hot
   * - Starting point, grounded C_R and C_S, Cc to the gates
     - 44.3 dB nominal
     - not run
     - not run
   * - Floating sample capacitors between the sides
     - 4 of 20 refused
     - 45.9 dB
     - 46.3 dB
   * - Also Cc to the cascode sources
     - 6 of 20 refused
     - 62.7 dB
     - 63.5 dB
   * - Also the CMFB mend of note 16 and 10 MOhm bench DC paths
     - 57.0 dB
     - 63.2 dB
     - 62.4 dB
   * - As built, with the leaves drawn and extracted (full run in a
       clean clone of commit 3b11dd2)
     - 55.8 dB
     - 62.6 dB
     - 62.1 dB

The refused samples failed the bench's 50 mV operating-point check
through the CMFB's common-mode error, mended as note 16 describes.

Fix
---

C_R and C_S are six 100 fF units each, floating between the p and n
held nodes, so the tone's common mode carries no current through the
gates. The Miller capacitors return to the cascode sources, which the
input pair holds to ground, and the output common-mode tone falls below
-40 dB. The CTIA phase margins stay above 64 degrees.

The indirect compensation raised the CDS noise at 85 C from 0.378 to
0.483 mV at tt (noise bench, schematic, same working tree). Its cause was not isolated: a
cascode twice as wide and a Cc 38% larger each moved it by under 5%. The
noise row (0.8 mV) and the decoded SNR row hold.
