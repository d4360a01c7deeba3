.. ---------------------------------------------------------------------
.. 28a_array_twist_notch.rst  met3 slot at the array's bus twist
.. ---------------------------------------------------------------------

==============================
met3 slot at the bus twist
==============================

Cause
-----

In the first drawing of gaucorr_array, bus_n crossed over bus_p at the
middle of the array on a 0.4 um met3 path with a via2 at each end. The
met3 pads of those vias grow to met3's minimum area, about 0.5 um
square, and so overhung the path's horizontal leg with a gap of 0.05 um
between them. Both DRC decks flagged the slot as met3 spacing under
0.3 um (KLayout m3.2 twice, Magic met3.2 eight times) in the first
``signoff run --only drc,lvs,pex`` of the array.

Fix
---

The bridge is drawn 0.6 um wide, the width of the bus lines, so both via
pads lie inside it. DRC of the array has been clean since.
