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

The model bench first ran one frame of the same currents ahead of the
judged frame, as the frames bench did with its settle frame. The
sequencer now opens every run with a lead-in chip, chip 15 of the code
table, in which C_R and C_S take their first step, and chip 0 of the
first frame follows it as in a running channel. The settle frames of
the frames and model benches were dropped: the model bench at tt then
agreed within 0.082% of full scale (signoff sim, working tree after
commit 6ef8e88), and the frames bench decodes its dark frame from the
first frame after the run. The logic bench fails a frame_start that
follows no tracked chip (38,578 failures on the sequencer without the
lead-in, against its reference model, none with it).
