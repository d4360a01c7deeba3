.. ---------------------------------------------------------------------
.. 22_cds_layout_coupling.rst  memory and reset glitch from CDS wiring
.. ---------------------------------------------------------------------

============================================
Memory and reset glitch from the CDS wiring
============================================

Cause
-----

With the first drawn CDS network extracted, the frames bench decoded at
tt with 0.24% crosstalk and 0.31% error against 0.01% and 0.02% on the
schematic, and the phase gap read -500 ns (full run in a clean clone of
commit f6076d7, and make decode on the same commit). The extracted
netlist showed why:

* each summing node coupled 2.37 fF to its own side's vs node. C_S
  reconnects at tick 8 while the node integrates, and vs jumps from the
  last chip's held level to the output, so a share of the last chip
  landed on Cf: a memory that the decoder sees as crosstalk;
* vr_p coupled 1.46 fF to vs_p and 1.18 fF to vs_n, so the same jump
  kicked the held reset level differentially;
* ctia_rst_b ran beside shs_b with 8.1 fF between them. When shs_b fell
  at tick 8 it pulled the reset PMOS gate below 90% of VDD for about
  20 ps, which the phase-gap measure counts as an overlap of 500 ns.

Fix
---

The layout script screens the summing, reset-mid, output and C_R tracks
from each other with vss tracks and plates, runs ctia_rst_b on met4 over
a vss strip, moves the reset gates 8 um out from the sample rows, and
extends the other side's C_R buses so that each reset level couples
equally to both signal levels. The extracted couplings are now 0.046 fF
(summing node to vs), 0.028 fF (summing node to vr), 1.335 against
1.338 fF (vr_p to vs_p and vs_n) and 0.20 fF (ctia_rst_b to shs_b),
from the drawn CDS's own sign-off run on commit 6d8f6da. The frames
figures after the fix are those of the README.
