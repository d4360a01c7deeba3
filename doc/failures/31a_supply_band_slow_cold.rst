.. ---------------------------------------------------------------------
.. 31a_supply_band_slow_cold.rst  supply band missed at slow_cold
.. ---------------------------------------------------------------------

==================================
Supply rejection band at slow_cold
==================================

Cause
-----

Over 100 kHz to 16 MHz the VDD tone at the held CDS value read 39.0 dB
at slow_cold (20 seeds from 39.0 to 40.5 dB), against 48.1 dB at tt and
48.6 dB at fast_hot, with the worst point at the top of the band. The
tone was read at each node of the integrating phase in copies of the
psrr deck, nominal, with the extracted leaves of commit 658faa0. The
table below gives the figures at 15.9 MHz with ctia_p high, relative to
the tone on VDD.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Node
     - Tone
   * - output common mode, (ctia_p + ctia_n) / 2
     - -11.2 dB
   * - ctia_p - ctia_n
     - -55.7 dB
   * - vs_p - vs_n
     - -40.1 dB
   * - (vs_p - ctia_p) - (vs_n - ctia_n), across the C_S gates
     - -39.6 dB
   * - vr_p - vr_n
     - -99.0 dB
   * - vbp - vdd, vbn, vcm
     - -28.6, -42.2, -54.5 dB

The tone was therefore common mode at the outputs and became
differential in the C_S gates. With the CDS's own supply and the phase
drivers moved to a quiet copy of VDD, the held value still read -39.4 dB,
so neither the wells nor the gate drive carry it. The 300 fF common-mode
hold of each held node (failure note 20) draws the common-mode tone
through its gate. The native NMOS conducts at the low output and the
PMOS at the high one, and at slow_cold the PMOS was the weaker: 1.24 kOhm
at vcm - 0.39 V against 2.11 kOhm at vcm + 0.39 V, where tt and fast_hot
differ by 66 and -119 Ohm. The difference of the two time constants
grows with frequency, so the band's top end failed first.

Attempts
--------

Each row was run with signoff sim on the psrr bench, extracted leaves,
20 seeds, on commit 658faa0 (starting point) and commit aa913f2
(attempt 1).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Sample gates, band and 1 MHz figure, worst seed
     - slow_cold
     - tt
     - fast_hot
   * - Starting point, NMOS 2.5 um, PMOS 3 um
     - 39.0 dB, 55.8 dB
     - 48.1 dB, 62.6 dB
     - 48.6 dB, 62.1 dB
   * - 1. NMOS 4 um, PMOS 7 um, dummies at half width
     - 46.7 dB, 59.5 dB
     - 46.5 dB, 62.8 dB
     - 48.0 dB, 62.0 dB

With the new gates the worst seeds are limited at every corner by the
amplifier's own differential tone near 3.5 to 5 MHz, where the output
common mode peaks at -5 dB near the CMFB crossover and the mismatch of
the two half circuits turns it differential (-46.7 dB at slow_cold seed
1, -47.8 dB at tt seed 1). The gates then add -53 to -58 dB. That tone
comes from the OTA and CMFB, and the 50 dB aim of the band is not met.

The tt band fell by 1.6 dB because the original gates were balanced at
tt, and the new ones are 240 Ohm apart there the other way. Gates scaled
up to NMOS 6 um and PMOS 10 um gained under 1 dB at any corner in
copies of the psrr deck, because the amplifier's tone sets the floor.

Wider PMOS gates bend the CDS value of a ramp more at slow_cold, where
the PMOS is near threshold at the low end of the swing. The table below
gives the ramp bow of the cds_switch bench (% of a cell's full scale,
one chip), from signoff sim at each corner on the extracted CDS of
commits 658faa0 and aa913f2.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Sample gates
     - slow_cold
     - tt
     - fast_hot
   * - NMOS 2.5 um, PMOS 3 um
     - 0.19
     - 0.046
     - 0.0004
   * - NMOS 4 um, PMOS 7 um
     - 0.52
     - 0.021
     - 0.018

On the schematic the slow_cold bow grew with the PMOS width alone (0.18,
0.30, 0.46 and 0.58% at 3, 3.5, 4.5 and 5.5 um beside a 2.5 um NMOS) and
fell only to 0.50% with the phase drivers doubled. Dummies of other
than half width moved the tt bow to 0.18 to 0.96%. A 100 fF common-mode
hold with the original gates gave 44.2 dB at the slow_cold seed 1 in a
copy of the psrr deck, but a bow of 0.28% at slow_cold and 0.082% at tt
on the schematic. The held difference moving
under reset (a gain term) rose from 493 to 638 uV at slow_cold.

Fix
---

The C_R and C_S gates are a 4 um native NMOS and a 7 um LVT PMOS with
dummies at half width. Their resistance over vcm +/- 0.4 V is 0.77 to
1.06 kOhm at slow_cold, 0.69 to 0.94 kOhm at tt and 0.60 to 0.85 kOhm at
fast_hot, and the two ends of the swing are within 125 Ohm at slow_cold.
At tt, slow_cold and fast_hot the CTIA phase margin (76.0, 81.8 and
70.8 degrees, ctia_stb) and the CDS noise (0.450, 0.434 and 0.474 mV,
noise bench) hold, from signoff sim on commit aa913f2, and so does the
injection row of the drawn CDS (0.00016% of span, gaucorr_cds sign-off
run on the same commit). The frames and model benches were not rerun on
these gates. Taken as a cubic error of each chip's CDS value and decoded
over frames of sixteen codes, the slow_cold bow of 0.52% moves a decoded
cell by about 0.04% of full scale, against 0.015% for 0.19% (a hand
estimate, not a bench run), well inside the 2% row. The frames bench
must confirm it.
