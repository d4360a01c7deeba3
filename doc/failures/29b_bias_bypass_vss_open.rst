.. ---------------------------------------------------------------------
.. 29b_bias_bypass_vss_open.rst  cbn bottom plates off vss in the bias
.. ---------------------------------------------------------------------

==============================================
cbn bottom plates left off vss
==============================================

Cause
-----

When the bypass capacitors of gaucorr_bias were moved beside the
reference devices, the vss bar along the bottom edge was drawn up to the
left end of the cbn bottom-plate bus, while the via stack that joins the
two began 0.115 um further right. Both cbn bottom plates formed a net of
their own: LVS found 13 nets in the layout against 12 in the schematic,
with vss lacking one cap_mim_m3_1 bottom plate (the two units merged in
parallel). DRC was clean, because an open breaks no rule.

Fix
---

The bar runs 1 um under the bus and covers the pad of its via stack.
LVS matches, and vss carries the bottom plates of both cbn units and the
four vcm filter units.
