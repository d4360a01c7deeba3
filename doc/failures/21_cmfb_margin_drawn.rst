.. ---------------------------------------------------------------------
.. 21_cmfb_margin_drawn.rst  common-mode margin lost in the drawn CMFB
.. ---------------------------------------------------------------------

==========================================
Common-mode margin lost in the drawn CMFB
==========================================

Cause
-----

With the OTA and CMFB extracted, cmfb_stb read 49.2 degrees at fast_hot
against the 50 degree row (sign-off run of the models configuration on
commit 6497494, outside CI); the schematic CMFB had read 54.9 degrees with the drawn
OTA. The parasitics of the drawn mirror and attenuator taps add phase
near the 1.5 MHz crossover, which the zero of 120 kOhm and 4 pF did not
cover.

Attempts
--------

Each attempt was drawn and extracted, and cmfb_stb run at the three
corners with signoff sim (worst of vcm and full swing), on the working
tree of commit 6497494 with the OTA and CMFB drawn. The fix then read
52.7, 52.3 and 51.5 degrees at tt, slow_cold and fast_hot with all three
leaves drawn, in the clean-clone run of commit 3b11dd2.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Zero network
     - fast_hot
     - tt
     - slow_cold
   * - 160 kOhm, 4 pF
     - 46.3 deg
     - 46.1 deg
     - 44.2 deg
   * - 90 kOhm, 4 pF
     - 47.3 deg
     - 50.5 deg
     - 51.8 deg
   * - 120 kOhm, 5.3 pF
     - 51.8 deg
     - 52.4 deg
     - 51.2 deg
   * - 120 kOhm, 5.6 pF
     - 52.1 deg
     - 52.6 deg
     - 51.3 deg
   * - 90 kOhm, 5.6 pF
     - 52.1 deg
     - 54.3 deg
     - 54.5 deg
   * - 83 kOhm, 5.6 pF
     - 51.3 deg
     - 54.0 deg
     - 54.8 deg
   * - 100 kOhm, 5.6 pF
     - 52.7 deg
     - 54.1 deg
     - 53.8 deg

Fix
---

100 kOhm and 5.6 pF, three MIM units of 30 um, the largest the kit's
generator draws. The margin stays within 3 degrees of its row: the rest
of the phase comes from the mirror pole, whose larger devices (tried for
matching in failure note 16) cost more than the zero gives back.

Margin raised to the 60 degree target
-------------------------------------

The plan's target is 60 degrees. Near the crossover three lags add up:
the mirror pole on the reference half of the signal, the pole of
cm_ctrl's own capacitance (the sinks' gates and the wiring, an
estimated 150 fF)
against the zero resistor, and the attenuator taps, whose 1:4
capacitors are loaded by an estimated 100 fF of gate and wiring and so divide
by more than five above the tap pole.

Each change below was put into the extracted netlists of commit f1e5e27
(values edited, not drawn) with the steering devices of failure note
Output common mode ringing as the CMFB takes hold, and cmfb_stb run at
the three corners, worst of vcm and full swing. The last row is drawn
and extracted (signoff sim on commit 670ae24).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - fast_hot
     - tt
     - slow_cold
   * - None (100 kOhm, 5.6 pF, capacitors 1:4)
     - 51.5 deg
     - 52.7 deg
     - 52.3 deg
   * - Mirror at a quarter of its area, 4/2
     - 55.2 deg, 10.4 mV off, refused
     - 56.7 deg
     - 55.9 deg
   * - OTA sinks at a quarter of their area, 1/1.5
     - 53.9 deg
     - 55.7 deg
     - 55.6 deg
   * - Zero capacitor 9.3 pF, five units
     - 55.6 deg
     - 55.8 deg
     - 54.5 deg
   * - Top capacitor 200 fF as one unit, 1:2 with the bottom
     - 65.0 deg
     - 62.9 deg
     - 58.2 deg
   * - As above, 70 kOhm and 9.3 pF
     - 70.2 deg
     - 71.7 deg
     - 69.0 deg
   * - Capacitors 2:3 in the existing row of seven units, 100 kOhm
     - 67.9 deg
     - 64.5 deg
     - 58.5 deg
   * - 2:3, 80 kOhm
     - 69.2 deg
     - 69.5 deg
     - 65.2 deg
   * - 2:3, 70 kOhm
     - 67.5 deg
     - 70.8 deg
     - 68.1 deg
   * - 2:3, 70 kOhm, drawn and extracted
     - 68.5 deg
     - 71.2 deg
     - 68.1 deg

Capacitors of 2:3 against resistors of 1:4 put a zero before the tap
pole, a lead of about 10 degrees centred near the crossover. The lead
also raises the crossover, which the smaller zero resistor brings back
to 1.4 to 2.3 MHz. The attenuator keeps its seven-unit row (dummy,
bottom, top, bottom, top, bottom, dummy), so the cell keeps its size,
and the zero capacitor stays at three units. The common-mode error is
unchanged (cmfb_cm_error 1.67, 6.92 and 7.49 mV, signoff run on
signoff/gaucorr_cmfb.toml, commit 670ae24), and each output carries
about 50 fF more of attenuator.

Phase below the crossover
-------------------------

Between 10 kHz and 300 kHz the loop still has two integrators, the CMFB
integrating on cm_ctrl and the OTA's Miller capacitor. The phase comes
to -158 to -165 degrees near 50 kHz, where the loop gain is 43 to 48 dB,
and is back to -121 to -137 degrees at 300 kHz (the cmfb_stb runs
above).
Lifting it there would need the zero under 10 kHz, about 230 pF with
the 70 kOhm that sets the crossover, and a resistive cm_ctrl instead
would give up the integrator that holds the common-mode error under
10 mV. The phase was therefore not lifted. It was shown by
run how far the loop gain must fall before the loop rings: the cmfb_stb
deck with the CMFB's inputs taken from voltage-controlled sources that
scale the common mode seen by the CMFB by k, and a 1 uA step into each
output at 2 us (diagnostic run, tt, extracted leaves of commit 670ae24).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Loop gain
     - Crossover
     - Margin
     - Undershoot after the first peak
   * - nominal
     - 1.88 MHz
     - 71.2 deg
     - none
   * - -10 dB
     - 552 kHz
     - 55.5 deg
     - 7%
   * - -20 dB
     - 250 kHz
     - 30.1 deg
     - 34%
   * - -30 dB
     - 131 kHz
     - 12.0 deg
     - 64%

The step stays within 7% of undershoot with 10 dB of the gain gone and
rings only with 20 dB gone (k of 1, 0.316, 0.1 and 0.0316). Over the
corners and the swing the gain near the crossover moves by under 5 dB
(crossover 1.38 to 2.31 MHz). The DDA is degenerated, so its
transconductance holds over its linear range of 0.6 V either side of
vcm, and an error from vcm to a rail, which overdrives it, lowers its
describing-function gain by about 3 dB. The startup bench, where the
DDA and the sinks pass through low gain as the bias and vcm come up,
shows no ringing in any case or corner: cases a and d approach vcm with
one overshoot, and case e swings from rail to rail once as the bias
steps up and then approaches with one overshoot (failure note Output
common mode ringing as the CMFB takes hold).
