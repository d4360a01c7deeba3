.. ---------------------------------------------------------------------
.. 30b_ota_spine_wire_short.rst  tail shorted to ground in the drawn OTA
.. ---------------------------------------------------------------------

==================================
Tail shorted to ground in the OTA
==================================

Cause
-----

With the steering devices drawn at the ends of the input row, LVS of
gaucorr_ota found the tail merged with vss (signoff run on
signoff/gaucorr_ota.toml, working tree of commit f1e5e27 with the
steering devices). The met1 wire from the vss spine to the first device
of each row was aimed 0.1 um inside the guard ring, and a wire's end
runs on by half its width, so the 1 um wire ended 0.4 um inside the
ring, on the device's outer source strip. The tail transistor that used
to stand there has its outer strips on vss, which hid the overlap; the
steering device has the tail on them.

Fix
---

The wire is aimed 0.4 um outside the ring, so it ends 0.1 um inside
it, for all three rows that it reaches. The OTA's configuration then
passed DRC, LVS, its ota_gain row and its planted missing-via fault
(signoff run on signoff/gaucorr_ota.toml, commit 670ae24).
