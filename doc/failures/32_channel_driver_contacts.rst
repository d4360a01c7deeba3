.. ---------------------------------------------------------------------
.. 32_channel_driver_contacts.rst  DRC at the placed kit drivers
.. ---------------------------------------------------------------------

=====================================
DRC faults at the placed kit drivers
=====================================

Cause
-----

The first assembly of gaucorr_channel passed LVS but failed DRC in both
decks (``signoff run signoff/gaucorr_channel.toml --only drc,lvs,lef``
on the working tree after commit 6ef8e88): 32 li.3, 65 m1.2 and 2 m3.2
faults in KLayout, 128, 149 and 12 in Magic.

* The driver pins were taken up with the generic via stack, which draws
  an li1 pad of minimum area around the mcon. On the inverters' small
  A pads (0.33 x 0.24 um) that pad reached 0.13 um from the cell's own
  ground li1.
* The met1 bar from each first inverter's output to the second one's
  input ran 0.085 um under the output's contact pad, a notch of the same
  net under the 0.14 um spacing, and the code_b via on that bar left
  another beside its turn.
* The fan-out vias under the core's phase pins grew their met3 pads
  sideways to minimum area, 0.27 um from the next pin's line.

Fix
---

The pins are contacted with one mcon under a square met1 pad on the
cell's own li1, the output contacts moved up to 2.05 um (2.1 um on
inv_8) so that the bars between the two inverters pass 0.2 um clear of
both pads, the code_b bar runs straight into the second input, and via
pads grow along their wire. The next run of the same command passed
DRC, LVS and the LEF check, and so did the whole configuration
(SIGNOFF PASS, commit a7f95f5).
