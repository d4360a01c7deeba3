.. ---------------------------------------------------------------------
.. 18_startup_against_own_end.rst  start-up judged against its own end
.. ---------------------------------------------------------------------

===================================
Start-up judged against its own end
===================================

Cause
-----

The startup bench took each case as settled once its output common mode
stayed within 10 mV of its own final value, and a case whose measure
failed kept the previous case's figure. A channel stuck at a rail
settles to its own end at once, so it printed a passing settle time.

Fix
---

A case is settled only when its output common mode is within 10 mV of
the intended vcm (13/25 of VDD), its outputs within 10 mV of each other,
and both reference branches of the bias within 0.2 uA of the 10 uA
reference, for good. A case that never settles, or whose measure fails,
prints no figure, and then settle_us is not printed at all.

On a copy of the project whose startup deck held ctia_p of case a at
ground through 10 Ohm, signoff sim at tt printed settle_a = none, the
other four cases settled, and the row was not measured. The real bench
then read 24.3 us at fast_hot (schematic, signoff sim on the circuits of
commit 190cfe2), and after failure note 19 24.3, 28.3 and 22.6 us at tt,
slow_cold and fast_hot on the extracted leaves (full run in a clean
clone of commit 3b11dd2).
