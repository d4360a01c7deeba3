.. ---------------------------------------------------------------------
.. 30a_startup_cm_excursion.rst  common-mode excursion after a pass through vcm
.. ---------------------------------------------------------------------

=======================================================
Start-up common-mode excursion after a pass through vcm
=======================================================

Seen
----

The row startup_cm_excursion holds the largest distance of the output
common mode from 13/25 of VDD after it first comes within 50 mV of it
to 0.2 V. With the steering devices of failure note Output common mode
ringing as the CMFB takes hold, the startup bench reads 0.934 V at tt,
0.845 V at slow_cold and 1.020 V at fast_hot, all from case c (signoff
sim on the startup bench, extracted leaves, commit 670ae24). Case e
reads 0.830 V at tt and 0.950 V at fast_hot, and case b 0.364 V at
fast_hot. No case rings.

Cause
-----

In case c the supply is up and the outputs and summing nodes start at
VDD. The outputs stay near VDD for about 1 us, with cm_ctrl wound down
to 0.3 V and the sinks off, and then fall at about 3.5 V/us, through
13/25 of VDD at 1.2 us. The CMFB turns the sinks back on only about
0.2 us after the outputs have passed vcm, by which time they are near
ground, and they return to vcm by 3 us. A diagnostic run of case c at tt
with vcm started at its final value (the same deck with an initial
condition on vcm, commit 670ae24) still reads 0.84 V, so the low-pass of
vcm is not the cause: it is the common-mode loop's large-signal
response to a fall from the rail, with its integrator wound down.

In case e at fast_hot the outputs float to VDD before iref arrives and
pass 13/25 of VDD on the way up, while nothing is biased. At tt the bias
step at 5 us throws them to ground, to VDD and back down to 0.3 V
within 0.8 us before the loop holds them. In case b the common-mode
integrator, charged while the outputs sat at ground, carries the
outputs past 13/25 of the final VDD near 14 us while the supply is
still ramping, and the common mode then follows vcm up the rest of the
ramp, 0.36 V below the final value at 15 us at fast_hot. Cases a and d
overshoot by 0.12 to 0.21 V for the same reason.

Attempts
--------

The steering devices are the only change made for this row. They brought
cases a and d from 0.93 to 1.02 V down to 0.12 to 0.21 V at every corner
and left cases c and e as they were. An anti-windup clamp that keeps
cm_ctrl from falling far below the sinks' threshold is the next thing
to try. It must pass well under a nanoampere at cm_ctrl's operating
point, because any current drawn there becomes a common-mode error and
the CMFB already uses 7.5 mV of the 10 mV of its cmfb_cm_error row at
fast_hot.

Fix
---

None. The row stands in signoff/pending as unmet, with these figures.
Every case settles inside the 32 us of the startup row, and the
ringing that the row was written to catch is gone: before the steering
devices the same bench read 0.93 V in cases a and d at tt and 1.02 V at
fast_hot.
