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

Found in two parts on a second machine of the same kind, where the
bench ran 703 to 727 s a corner (three at once) and failed its 12-minute
limit in a clean-clone CI run of commit f1e5e27.

* The sequencer acts on rising clock edges alone. A 44 us cut of the
  deck at tt (outside the project, commit f1e5e27) spent most of its
  time points in the first 2 ns after each clock edge; a clock that
  falls over half a tick instead of in 1 ns took 17% off that cut, and
  the held values from chip 2 on agreed with the old clock's within
  1 uV. The deck keeps its analog clock, so the co-simulation still
  sees every edge at an accepted time point. A 20 ps edge, a sawtooth
  clock and a 20 ns maximum step each moved the time by under 5%.
* The lead-in chip of the sequencer makes the first frame after run
  valid, so the settle frame went: eight frames, 262 us of transient
  in place of 294 us.

The table below gives the bench's time at tt, run alone with signoff
sim on this machine.

.. list-table::
   :header-rows: 1

   * - Deck, commit
     - Time
   * - nine frames, analog clock with 1 ns edges, three leaves extracted
       (f1e5e27)
     - 10.2 min
   * - eight frames, clock falling over half a tick, three leaves
       extracted (0944689)
     - 7.9 min
   * - the same with the array and bias extracted and the wire loads
       between the blocks (working tree after 6ef8e88)
     - 9.8 min

The array's extraction adds some 480 capacitors to the deck, which gave
back most of the gain. In the clean-clone CI run of commit bf7f08c, with
the models configuration beside the layout configurations, the bench
took 12.1 to 12.2 minutes a corner and CI 18.6 minutes on 8 cores. The
bench's limit is now 40 minutes: over twice its CI time, and a machine a
third slower (16.3 minutes) stays within half of it. The plan's 8
minutes is not met, and the item stays in signoff/pending with these
figures.
