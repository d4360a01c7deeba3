.. ---------------------------------------------------------------------
.. 19_startup_vcm_band.rst  start-up over its limit against vcm
.. ---------------------------------------------------------------------

===================================
Start-up over its limit against vcm
===================================

Cause
-----

Judged against the intended vcm (failure note 18), the 20 us supply ramp
at slow_cold settled in 32.6 us, over the 32 us limit (sign-off run of
the models configuration on commit 6497494 with the OTA and CMFB drawn,
outside CI). The
vcm low-pass (tau 3.3 us at slow_cold) leaves vcm 0.14 V behind the ramp
when it ends, and the CMFB's own -7 mV error there leaves only 3 mV of
the 10 mV band, so the output common mode needs 12.7 us after the ramp.

Fix
---

The vcm low-pass capacitor went from 5.47 to 3.9 pF (tau 2.0 us at tt,
2.4 us at slow_cold), which lowers vcm's rejection of a 1 MHz supply tone
from 25 to 22 dB. The supply rejection at the held CDS value is set by
the OTA and the sample capacitors, not by vcm, and read 59.2 dB at
slow_cold over the 20 seeds afterwards (signoff sim, same circuits). The startup bench then read
28.3 us at slow_cold (signoff sim, drawn leaves extracted, on the
circuits of commit fbae7b6), and the same in the clean-clone run of
commit 3b11dd2.
