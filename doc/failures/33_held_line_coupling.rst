.. ---------------------------------------------------------------------
.. 33_held_line_coupling.rst  chip-to-chip memory from the held lines
.. ---------------------------------------------------------------------

==============================================
Chip-to-chip memory from the held-line wiring
==============================================

Cause
-----

The held levels left the core on parallel met3 lines 2 um apart, vs at
y = -3 um above vr at -5 um, on each side out to the channel's edge
(94 um on the p side, 180 um on the n side). The channel's extraction
coupled vr_n to vs_n by 8.27 fF and vr_p to vs_p by 5.15 fF, against
1.41 and 1.42 fF inside the core alone. When C_S re-acquires at tick 8,
the signal line steps from the last chip's held level to the output, and
that step lands on the held C_R. Each CDS value then carried 0.43% of
the previous chip's value at tt, so chip 0 of a frame carried chip 15 of
the frame before.

The frames bench did not see it, because it simulates the extracted
blocks with the wiring between them as loads, and the wire-load
generator put every coupling between two nets to ground. The channel's
own bench decoded only a dark frame and a full one, which carry no
memory into a judged frame. The model fitted its memory on a CTIA run
with the same grounded loads, so its agreement row compared two views
that both lacked the coupling.

The channel_frames bench of the channel configuration, on the whole
extracted channel with every coupling kept, shows it at tt on the layout
of commit 6a7c9dd (signoff sim, 6.8 minutes alone):

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - Limit
   * - uneven after lit10, worst cell (13)
     - 1.091% of full scale
     - 1%
   * - hot2 after lit6, worst other cell (3)
     - 0.557% of full scale
     - 0.5%
   * - dark offset before subtraction
     - 0.0444% of full scale
     - 0.25%

Fix
---

The outer pin of each side (vr) now runs at y = -3 um and the inner one
(vs) at -6 um, with a 1 um met3 vss shield at -4.5 um between them from
the core's edge to the channel's and a met4 vss shield between the two
risers. The shield is tied to the core's vss rail, to the bus shields
where they cross it, and to the bias's vss riser. The channel's
extraction now gives 1.43 fF (vr_n to vs_n) and 1.44 fF (vr_p to vs_p),
so the channel's wiring adds 0.02 fF to what the core holds, and the
crossed pairs stay at 1.34 fF, all inside the core. DRC, LVS, extraction
and the LEF check pass on the new layout. channel_frames at tt then
gives 0.0600% (uneven after lit10), 0.0356% (hot2 after lit6) and a
dark offset of 0.0445% (signoff sim on commit b8efa5f).

The wire-load generator now keeps a coupling between two driven nets as
a capacitor between them, less what the blocks' own extractions hold
between the same ports, so the models benches carry the held-line
coupling too. The model bench's agreement row is taken on frame uneven
after frame lit10. Both were run at tt on the two layouts.

.. list-table::
   :header-rows: 1

   * - Model bench at tt
     - Layout of 6a7c9dd
     - Layout of b8efa5f
   * - fitted memory m
     - 4272 ppm
     - 371 ppm
   * - agreement on uneven after lit10
     - 0.071% of full scale
     - 0.107% of full scale

The run on the layout of 6a7c9dd was a diagnostic in a scratch work tree
with the mended generator and model bench, and is not committed. It
shows that the model's memory term follows the held-line wiring and that
the model tracks the transistors through it.
