.. ---------------------------------------------------------------------
.. 23_frames_runtime.rst  frames bench over its time budget
.. ---------------------------------------------------------------------

=================================
Frames bench over its time budget
=================================

Cause
-----

Nine frames (the ten-cell and mixed frames added, 292 us of transient)
with the OTA and CMFB extracted took 11.5 minutes a corner in a sign-off run with
six runs at once, against the 8 minutes that the plan allows for the
frames bench. The extracted netlists add several hundred capacitors to
the deck, and every tick of the 16 MHz clock is an analog pulse with two
breakpoints, although only the logic reads it.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change, run at tt with signoff sim
     - Time
     - Decode error
   * - OTA and CMFB extracted, none
     - 11.5 min
     - 0.023%
   * - OTA and CMFB extracted, reltol 3e-4 in the frames deck
     - 9.9 min
     - 0.029%
   * - also the clock from a digital d_osc source
     - 5.5 min
     - none: d_cosim failed on time reversal
   * - schematic leaves, none
     - 8.0 min
     - 0.024%
   * - schematic leaves, maximum step 25 ns instead of 10 ns
     - 7.3 min
     - 0.040%

Fix
---

Partial. The deck keeps reltol 3e-4 and the analog clock; Icarus through
d_cosim cannot take the events that a digital oscillator schedules ahead
of a rejected analog step. In CI the bench takes 9.2 to 9.6 minutes a
corner, and the miss stands in signoff/pending.
