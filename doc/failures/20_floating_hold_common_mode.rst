.. ---------------------------------------------------------------------
.. 20_floating_hold_common_mode.rst  held nodes floating in common mode
.. ---------------------------------------------------------------------

===================================
Held nodes floating in common mode
===================================

Cause
-----

With C_R and C_S floating between the sides (failure note 17) and no
capacitance of their own to ground, the held nodes' common mode was set
by their parasitics alone. Each sample gate's channel charge then
stepped that common mode by about 160 mV when the gate opened, and the
unequal junction and plate parasitics of the two sides turned part of
the step into a differential error that grows with the output level. On
the cds_switch bench the CDS value of a ramp at the ten-cell slope bent
by 0.87% of a cell's full scale from the line through its smaller slopes,
against 0.024% with the grounded capacitors of the first cut (schematic,
signoff sim at tt on the circuits of commit f6076d7). The drawn CDS's own injection row read a bow of
0.015% of its span and the frames bench on the schematic CDS still
decoded within 0.04%, so no row was missed.

Attempts
--------

A bench-only capacitor from each held node to ground, at tt (ramp bow)
and slow_cold with its 20 seeds (supply rejection), schematic, signoff
sim on the working tree of commit f6076d7:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Hold capacitance a node
     - Ramp bow, % of a cell
     - Supply rejection, worst
   * - none
     - 0.87
     - 57.9 dB
   * - 100 fF
     - 0.083
     - 57.5 dB
   * - 300 fF
     - 0.040
     - 56.3 dB

Fix
---

Three 100 fF MIM units from each held node to ground hold the common
mode; the floating capacitors still carry the differential sample, and
the supply rejection moved by under 2 dB.
