.. ---------------------------------------------------------------------
.. 25_ctia_rst_unknown_at_power_up.rst  co-simulation smoke test at power-up
.. ---------------------------------------------------------------------

=======================================
ctia_rst unknown at power-up in d_cosim
=======================================

Cause
-----

Since ctia_rst has no asynchronous reset, Icarus holds it unknown until
the second clock edge of the power-up reset, 63 ns into the co-simulation
decks. The output bridge gives an unknown as VDD/2, so ctia_rst rose from
0 V to exactly the measure threshold and stayed there, and the first-fall
measure of cosim_smoke found no crossing at all, although ctia_rst opened
at tick 0 of the first chip as before.

Fix
---

The measure skips the first 150 ns (td), as the rise measure of the same
deck already skipped the bridge's start. cosim_smoke at tt then gave every
phase edge and the code change at its tick (signoff sim, commit 61b9017). The reset
test in Icarus requires every output to be known from the fourth clock
edge of reset on.
