.. ---------------------------------------------------------------------
.. 27_startup_common_mode_ringing.rst  common-mode ringing at start-up
.. ---------------------------------------------------------------------

=================================================
Output common mode ringing as the CMFB takes hold
=================================================

Seen
----

The start-up curves of the sign-off run of commit 0e16154 show the
output common mode swinging up to 1 V either side of vcm at 12 to 14 MHz
for 0.5 to 1.5 us (up to 5 us in case c, which starts from VDD), in ten
of the fifteen cases and corners of the startup bench, before the CMFB
holds it. Case d at tt alone, rerun with a 2 ns time step (commit
e5c3d72), rings the same way, so it is not the solver's step. Every case
still settles well inside the 32 us of the startup row.

Cause
-----

Found in part. A diagnostic run of case d at tt (the same deck with
vbn, vbp, vcm, cm_ctrl and the summing nodes saved, commit 7336bbd)
shows vbn and vbp within 30 mV throughout, so the bias does not ring.
The ringing lasts while the summing nodes climb from 0.1 to 0.6 V
through the reset resistors, below the range of the NMOS input pair,
and stops as they near vcm. In that state the pair is starved, and the
common-mode loop, whose small-signal margin of 51 to 53 deg is taken
with the summing nodes at vcm, rings. Its loop gain in that state was
not simulated.

Fix
---

None yet. The channel's rows are not affected, because the summing
nodes sit at vcm in every phase once the channel has started. The item
stands in signoff/pending as startup_cm_ringing; a start-up aid that
brings the summing nodes to vcm with the outputs is the first thing to
try.
