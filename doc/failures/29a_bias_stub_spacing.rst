.. ---------------------------------------------------------------------
.. 29a_bias_stub_spacing.rst  met3 spacing between bias generator stubs
.. ---------------------------------------------------------------------

==========================================
Met3 spacing between bias stubs
==========================================

Cause
-----

The first drawing of gaucorr_bias placed the PMOS row on the same x
origin as the NMOS columns below it. The drain and gate stubs of mp_cas
(vbp and vcp) then came down to the channel between the NMOS cascodes
and the PMOS row 0.39 um beside the drain and gate stubs of mn_rcas
(vcp and iref) coming up, one track pitch apart, and their via pads met
diagonally at 0.26 um. KLayout reported four m3.2 errors and Magic four
met3.2 errors near (15.7, 26.5) and (16.4, 25.5) in that drawing. The
router's own check compares only stubs whose vertical spans overlap, so
it did not report these.

Fix
---

The PMOS row starts 1 um right of the NMOS columns, which puts every
stub coming down to that channel at least 1.38 um from any stub of
another net coming up. DRC is clean in both tools.
