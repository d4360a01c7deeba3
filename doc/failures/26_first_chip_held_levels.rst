.. ---------------------------------------------------------------------
.. 26_first_chip_held_levels.rst  first chip after start-up
.. ---------------------------------------------------------------------

==========================================
First chip after start-up reads 2.6 mV off
==========================================

Cause
-----

While the sequencer is held in reset, shr and shs are low, so C_R and
C_S are never connected to the CTIA outputs before the first chip. In the
operating point their held nodes sit near the rails (vr_p and vs_p at
0.03 V, vr_n and vs_n at 1.79 V at tt), and in silicon they start
wherever power-up leaves them. When shr and shs first close in chip 0,
each capacitor takes its whole 1.7 V step from the CTIA, and the
remainder at the sample is far above the 2e-4 of the previous chip that
the error budget allows for the reconnection kick.

The model bench first ran the transistor frame of the sixteen unequal
currents straight after the operating point (model bench, tt, extracted
leaves, working tree before the first commit of the model). Chip 0 read
2.57 mV above the model, while chips 1 to 15 agreed within 0.13 mV. Since
a constant per-chip error of chip 0 decodes onto every cell with the
sign of its scrambling, the agreement figure was 0.41% of full scale,
against 0.077% with a settle frame ahead of the judged one.

Fix
---

The model bench runs one frame of the same currents ahead of the judged
frame, as the frames bench does with its settle frame, and the block run
leaves its first chip out of the fits. The channel itself is unchanged:
the first chip of the first frame after a logic reset is not valid, and
the startup row does not cover it. Tracking C_R and C_S while the
sequencer idles would remove it and is left for the logic.
