.. ---------------------------------------------------------------------
.. 28b_array_code_coupling.rst  code lines coupled unequally to the bus
.. ---------------------------------------------------------------------

==========================================
Code lines coupled unequally to the bus
==========================================

Cause
-----

The first clean extraction of gaucorr_array (``signoff extract``, before
the array was first committed) gave every column the couplings below,
although each code line crosses both bus tracks alike. Each code line
ran on met3 for about 6 um at 2.4 um from the bus stub of the nearer
switch, which is bus_p for code_t and bus_n for code_b. With the lines
moved to 3.5 um from the column axis, code_t read 0.570 fF to bus_p
against 0.327 fF to bus_n, so the difference is side-wall coupling and
not the crossings. In the two columns beside the twist the bus_n bridge
lay 0.55 um from a code line and put a further 0.08 fF on bus_n.

The complementary code edges then inject a differential charge of about
0.7 fC a cell at each code change. That falls in reset and is removed by
the CDS, but the architecture asks for equal coupling.

Fix
---

A vss line on met3 now runs between each code line and the bus stubs,
tied to both shields, and the two halves of the array stand 2 um further
apart with a vss line on each side of the twist. The table below gives
the extracted coupling of an inner column before and after the fix.

.. list-table::
   :header-rows: 1

   * - Coupling (fF)
     - First drawing
     - With the vss lines
   * - code_t to bus_p, to bus_n
     - 0.521, 0.329
     - 0.316, 0.311
   * - code_b to bus_p, to bus_n
     - 0.248, 0.444
     - 0.232, 0.238
   * - bus_p to vss, bus_n to vss
     - 26.7, 26.7
     - 34.2, 34.5
