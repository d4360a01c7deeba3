.. ---------------------------------------------------------------------
.. design_review.rst  review findings of the channel plan
.. ---------------------------------------------------------------------

===========================================
gaucorr design review: findings and closure
===========================================

1 Scope
=======

The channel plan was reviewed against its requirements before design
work, and a second reading of the plan added two more cases (R1 and R2
below). The first cut was then read once more against the
specification, which added cases 12 to 16. Each finding names a concrete failing case. The table below
gives each finding with its severity, the fix now in the design and the
bench or run that covers it. A finding whose test is not built yet
says so, and its part stands in signoff/pending. No limit was eased by
any fix.

2 Findings
==========

The findings of the first review are numbered 1 to 11, those of the
second reading R1 and R2, those of the reading of the first cut 12 to
16, and those met during the design D1 to D4. C1 records the choice of
Cf against the specification's wording.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Integration of 1.25 us put 1,000 fC on Cf at chip 0 and drove each
       output 0.625 V from vcm, out of the second stage's range at 1.62 V.
     - high
     - 16 MHz clock, 32 ticks a chip, integration of exactly 1.000 us.
       Sign scrambling (R1) now caps the chip charge at ten cells.
     - frames at tt, slow_cold and fast_hot with the full-scale and
       unequal frames; ota_gain at slow_cold and fast_hot, run outside
       CI (datasheet, Section 6).
   * - 2
     - A drawn core judged only in a models configuration is never
       checked as drawn.
     - high
     - Each drawn block gets an analog configuration of its own.
     - signoff/gaucorr_ota.toml, gaucorr_cmfb.toml, gaucorr_cds.toml and
       gaucorr_ctia.toml in CI: DRC, LVS, extraction and one row each;
       the models configuration simulates the extracted leaves.
   * - 3
     - A bare transmission gate as the reset path leaves 31 to 46
       degrees in the reset phase.
     - high
     - Reset path of res_high_po (69.6 kOhm at tt) in series with the
       gate, which sits on the summing-node side so R Cf does not move
       with the output.
     - ctia_stb in both phases at every corner with the real cells,
       detectors, gates and resistor; the worse phase is the figure.
   * - 4
     - A PMOS LVT input pair leaves 0.08 to 0.15 V across its tail at
       slow_cold.
     - high
     - NMOS LVT input pair, tail on ground, PMOS loads and LVT PMOS
       second stage, vcm at 0.52 VDD.
     - psrr with 20 seeds at every corner; OTA operating points at
       slow_cold, outside CI (datasheet, Section 6).
   * - 5
     - With the reset switch closed, a rail state with the input pair
       off can hold itself after power-up.
     - high
     - CMFB sinks on the first-stage outputs able to pull them low with
       the pair off, loads above half the tail, ctia_rst high while the
       sequencer is in reset.
     - startup: 1 us and 20 us ramps, outputs starting at either rail,
       iref 5 us late; the worst settle time is the figure.
   * - 6
     - DDA pairs saturate at full swing and the common-mode loop loses
       its gain.
     - high
     - 1/5 attenuators towards a vcm copy ahead of degenerated sense
       pairs, linear over out - vcm of +/-0.6 V.
     - cmfb_stb at vcm and at +/-0.5 V a side, the worse of the two.
   * - 7
     - Clamp-and-hold CDS left a lag-one memory of 0.15 to 0.2%.
     - medium
     - Separate C_R and C_S per side.
     - crosstalk from the one-hot frames at every corner.
   * - 8
     - One-hot frames on cells 0 and 1 cannot see a lag-one memory.
     - medium
     - Hot cells 2, 10 and 15.
     - tests/test_frames.py: a planted 1% lag-one memory shows as
       crosstalk above 0.5% for hot cell 2, and stays hidden for
       cells 0 and 1.
   * - 9
     - The SNR budget ignored the CDS window and the sampled kT/C.
     - medium
     - Full scale over the 812.5 ns window and total noise after CDS.
     - tests/test_noise.py checks the SNR computation on known values.
       The model bench takes its noise from the same CDS-weighted
       .noise and the sampled kT/C, and the snr row gives 52.77, 52.89
       and 52.77 dB at tt, slow_cold and fast_hot (model, sign-off run
       of commit 0e16154).
   * - 10
     - The frames record stopped before the last read, and a reversed
       code bus would still decode plausible values.
     - medium
     - The transient runs 2 us past the last read, the decoder refuses
       a short record, and bit j of the code bus is cell j by name.
     - tests/test_frames.py: truncated record and missing frame are
       refused, a reversed code order and a swapped polarity fail the
       limit or are refused.
   * - 11
     - .noise and the integrating-phase AC runs have no operating point.
     - low
     - A noiseless 10 MOhm DC path across each Cf in the bench only;
       its pole near 10 kHz is where the CDS weight is 3e-3. The plan's
       1 GOhm let gate and junction leakage move the summing nodes up to
       160 mV at 85 C, and 100 MOhm still 18 mV.
     - noise and psrr write the summing-node voltages, and their
       measurements fail when either is more than 50 mV off vcm. Every
       psrr sample passes since the CMFB mend of case 12.
   * - 12
     - The psrr bench read ctia_p - ctia_n with both outputs at vcm.
       The tone reaches the output common mode nearly unattenuated at
       1 MHz, and with the outputs apart the sample gates' unequal
       on-resistance turns it into a differential tone on C_S: 44.3 dB
       at slow_cold with 0.39 V a side, before mismatch. Two samples
       also failed the operating-point check through the CMFB error.
     - high
     - The bench reads the held CDS value (vs - vr) with the outputs
       0.39 V a side, both signs. Miller capacitors return to the
       cascode sources, so the outputs no longer follow VDD; C_R and
       C_S float between the sides, so no common-mode current flows in
       the gates; native cascodes equalise the CMFB sense-pair drains.
       Failure notes 16 and 17 give the attempts.
     - psrr at every corner with its 20 seeds, on the extracted leaves;
       psrr_core on the whole extracted core in the gaucorr_ctia
       configuration, at every corner with its 20 seeds.
   * - 13
     - The startup bench judged each case against its own final value,
       and a failed measure kept the previous case's figure, so a
       channel stuck at a rail passed.
     - high
     - Settled means the output common mode within 10 mV of 13/25 of
       VDD, the outputs within 10 mV of each other and both bias
       reference branches within 0.2 uA of 10 uA; a case that never
       settles prints no figure.
     - startup at every corner. A copy with one output held at ground
       gave no figure (failure note 18).
   * - 14
     - The full, settle and unequal frames peak at four cells a chip, so
       the gain normalisation and the judged frames share a small swing.
     - medium
     - Frame ten lights the ten majority cells of chip 0, frame mixed
       those of chip 3 (the other sign) with the six others at 1/16 to
       6/16 of full scale. decode_error is the worst of the unequal,
       ten and mixed frames.
     - frames at every corner and at ff, 85 C, 1.62 V with res and cap
       low (make crossings); tests/test_frames.py shows a gain
       compression in the ten-cell frame.
   * - 15
     - The noise bench read .noise at the OTA outputs and left out the
       sampled kT/C of C_R and C_S.
     - low
     - The bench measures the held differential capacitance of C_R and
       C_S at the corner and adds kT/C of each at the deck's 85 C.
     - noise at every corner; tests/test_noise.py checks the kT/C term
       against 99.4 uV for 0.5 pF at 85 C.
   * - 16
     - An asynchronous logic reset in mid-chip raises ctia_rst, drops
       shs and changes the codes at once, so reset and sample overlap
       after the drivers.
     - low
     - rst_n drops shr and shs and sets the code to 16'hFFFF at once.
       ctia_rst has no asynchronous reset. It holds on the first clock
       edge after rst_n falls and closes on the second, one to two
       clocks after the sample gates open, so rst_n must stay low for a
       clock period or longer.
     - logic at tt: the sequencer bench asserts rst_n at fifteen ticks
       of an active chip, 1 ns after and 1.5 ns before the clock edge,
       and requires ctia_rst to close a clock or more after shr and shs
       open. The RTL before the fix gave bench_failures = 24, with
       ctia_rst closing 1 ns after shr or shs opened, and the mended RTL gives
       0 (signoff sim, commit 61b9017). The failure note Counter left
       running on reset entry gives a first fix that the bench rejected.
   * - C1
     - The specification asks Cf near 1.2 pF or less for the SNR row;
       Cf is 1.6 pF, because 1.2 pF would need 1.33 V of differential
       swing at full scale.
     - note
     - None. With the noise rows of the clean-clone run of commit
       3b11dd2 (0.45 to 0.48 mV after CDS, extracted leaves), the
       decoded SNR is 20 log(full scale / (noise / 4)): 51.8 dB at
       slow_cold (Cf 1.83 pF at cap high), 52.8 dB at tt and 53.7 dB at
       fast_hot (1.39 pF), against 46 dB binding and 52 dB stretch.
     - snr row of the model: 52.77, 52.89 and 52.77 dB at tt,
       slow_cold and fast_hot, each at the corner's own temperature
       (sign-off run of commit 0e16154), above the 52 dB stretch.
   * - R1
     - With every cell at 50 nA, chip 0 plus the reset pedestal moves
       each output 0.54 to 0.64 V at 1.62 V and low Cf, beyond the
       +/-0.5 V gain range.
     - high
     - Bent-function sign scrambling of the Walsh codes
       (f = j0 j1 xor j2 j3), so at most ten cells push one way in any
       chip: 0.31 V a side at 1.6 pF, 0.39 V with low Cf and pedestal.
     - tests/test_frames.py checks the ten-cell cap and the code words;
       frames at slow_cold decodes the full-scale and unequal frames.
   * - R2
     - The three drawn leaves are never assembled, so their wiring is
       neither checked nor extracted.
     - high
     - The three leaves are placed and routed as one gaucorr_ctia
       layout, with DRC, LVS and extraction on the whole.
     - signoff/gaucorr_ctia.toml in CI: the supply rejection of the
       whole extracted core with its 20 seeds at every corner.
   * - D1
     - The cell switch at L 0.15 reads 38 to 411 kOhm at slow_cold and
       vcm + 50 mV, because the halo raises its threshold.
     - high
     - nfet_01v8_lvt W 4, L 0.35: 13.3 kOhm.
     - cell_ron, run outside CI (datasheet, Section 6).
   * - D2
     - C_R and C_S track a ramping output, and an LVT gate near threshold
       at slow_cold bends the held level by about 1% of full scale.
     - high
     - Native nfet_03v3_nvt (L 0.8) with a PMOS LVT in the sample gates.
     - frames at slow_cold; cds_switch, run outside CI.
   * - D3
     - Sample-gate injection with inv_2 drivers reads 0.20 to 0.35% of
       full scale, over its 0.15% allocation.
     - medium
     - inv_8 drivers on shr and shs, so the half-width dummies cancel.
     - frames at every corner; cds_switch, run outside CI.
   * - D4
     - Miller capacitors on the cascode sources raised the noise after
       CDS at 85 C from 0.378 to 0.483 mV at tt (noise bench, schematic,
       signoff sim on the working tree of commit 57e0d13).
     - low
     - Accepted for 15 dB of supply rejection; the noise row holds with
       0.32 mV to spare (0.48 mV at fast_hot, run of commit 3b11dd2).
     - noise at every corner.
   * - D5
     - With C_R and C_S floating and nothing of the held nodes to
       ground, each gate opening stepped their common mode by 160 mV,
       and a ten-cell ramp's CDS value bent by 0.87% of a cell.
     - medium
     - 3 x 100 fF from each held node to ground (failure note 20).
     - cds_switch at tt, outside CI; the CDS's injection row in CI.
   * - D6
     - The drawn CMFB kept 49.2 degrees of common-mode margin at
       fast_hot, under the 50 degree row.
     - high
     - Zero network of 100 kOhm and 5.6 pF (failure note 21).
     - cmfb_stb at every corner on the extracted leaves.

3 Review of the signed-off channel
==================================

The signed-off channel was read once more against the specification, on
a second machine of the same kind and in its sign-off logs. The findings
below are numbered S1 to S9, and those met while drawing the rest of the
channel D7 to D12. The figures are from the clean-clone run of commit
bf7f08c unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - On a machine a third slower the frames bench gave no value at any
       corner (not finished after 12 minutes), so five rows failed and
       CI took 24.5 minutes.
     - high
     - The clock falls over half a tick, so only its rising edge stops
       the time step; the lead-in chip (S6) makes the settle frame
       unnecessary. The bench is given 40 minutes, and the models
       configuration runs beside the layout configurations (failure
       note Frames bench over its time budget).
     - Every bench's run time against half its minutes in the CI log.
   * - S2
     - At start-up the output common mode rang at 12 to 14 MHz, up to
       1 V about vcm, while the summing nodes sat below the input
       pair's range.
     - medium
     - Steering devices from the OTA's tail to its cascode sources keep
       the Miller capacitors' return alive with the pair starved
       (failure note Output common mode ringing as the CMFB takes
       hold). The new row startup_cm_excursion still misses its 0.2 V
       from large-signal recovery (failure note Start-up common-mode
       excursion after a pass through vcm).
     - startup at every corner, cm_excursion_v per case.
   * - S3
     - cmfb_phase_margin was 51.5 degrees at fast_hot against the
       plan's 60, and the phase lay within 20 degrees of -180 from
       10 kHz to 300 kHz.
     - medium
     - CMFB attenuator capacitors 2:3 for phase lead at the crossover
       and a 70 kOhm zero resistor; 68 degrees or more at every corner.
       The phase below the crossover was not lifted; a reduced-gain step
       run shows ringing only with 20 dB of loop gain lost (failure
       note Common-mode margin lost in the drawn CMFB).
     - cmfb_stb at vcm and at the peak swing at every corner.
   * - S4
     - The supply rejection was judged at 1 MHz alone; the chip rate's
       harmonics reach 16 MHz, where slow_cold read 39.0 dB.
     - high
     - The psrr bench sweeps to 20 MHz and a row holds the worst point
       from 100 kHz to 16 MHz at 40 dB; wider sample gates with the
       PMOS matched to the native NMOS at slow_cold (failure note
       Supply rejection band at slow_cold). The ramp bow at slow_cold
       grew with them, and the decode error there rose from 0.022% to
       0.061% of full scale.
     - psrr with 20 seeds at every corner, supply_rejection_band.
   * - S5
     - The dark offset before subtraction, which the specification asks
       to report, was computed and not reported.
     - low
     - Reported at each corner in the README and datasheet, and held on
       the whole extracted channel by the channel configuration's row.
     - frames; channel_frames on the extracted channel.
   * - S6
     - The first chip after a reset was invalid, because C_R and C_S do
       not track while the sequencer idles.
     - medium
     - Every run opens with a lead-in chip (chip 15), so the first
       frame after run is valid.
     - logic bench (every frame_start after a tracked chip); frames,
       whose dark frame is the first after the run starts.
   * - S7
     - The design bench ota_loop found no operating point.
     - low
     - Removed; ctia_stb, cmfb_stb and ota_gain hold what it informed.
     - none needed.
   * - S8
     - The decks named the kit's path on this machine.
     - low
     - Every deck and the layout script reach the kit through PDK_ROOT,
       and the layout script stops when it is unset.
     - every run in CI.
   * - S9
     - The review's findings needed their cases, fixes and runs written
       down.
     - low
     - This table and the failure notes it names.
     - none needed.
   * - D7
     - The placed kit drivers of the first channel assembly failed DRC
       (li1 pads beside the cells' own li1, met1 notches, met3 pads
       grown sideways).
     - low
     - Contacts on the cells' own li1, bars clear of the pads (failure
       note DRC faults at the placed kit drivers).
     - DRC of the channel configuration.
   * - D8
     - The held n lines leave the channel on the side of the bias and
       are 80 um longer than the p lines: 21 fF against 11 fF of
       wiring to ground on each held node (wire loads of the layout of
       b8efa5f).
     - low
     - Accepted; the channel's rows see any effect.
     - channel_frames at every corner.
   * - D9
     - Without the settle frame the dark frame is the first after the
       run starts, and the decode error at tt rose from 0.016% to
       0.027% of full scale while the channel settles into its
       chip-periodic state.
     - low
     - Accepted as the harder case; 0.027% is well inside the 1% row.
     - frames at every corner.
   * - D10
     - The benches of the models configuration simulate each block from
       its own extraction, so the wiring between the blocks is missing.
     - medium
     - Wire loads on every net between the blocks, and couplings
       between the nets that the benches drive, from the extraction of
       the drawn channel less the blocks' own (``make wiring``,
       generated includes); the whole extracted channel has its own
       rows.
     - frames, startup, model, and the CTIA fixture's benches.
   * - D11
     - The plan brings the bus pair into the core on its axis, but the
       signed-off core takes its summing nodes at its two sides, 246 um
       up.
     - low
     - The pair leaves the array at its two ends and rises on both
       sides of the core, mirror-symmetric between vss shields, with
       about 45 fF of wiring on each line; entering on the axis would mean
       redrawing the signed-off CDS.
     - channel_frames at every corner; the wire loads of make wiring.
   * - D12
     - Held reset and signal lines ran 2 um apart (8.3 fF), so a frame
       after another decoded 1.09% off at tt (channel_frames, commit
       6a7c9dd).
     - high
     - A vss shield between them (failure note Chip-to-chip memory from
       the held-line wiring).
     - channel_frames, every corner.
