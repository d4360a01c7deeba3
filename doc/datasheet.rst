.. ---------------------------------------------------------------------
.. datasheet.rst  gaucorr row channel datasheet
.. ---------------------------------------------------------------------

======================================
gaucorr orthogonally coded row channel
======================================

1 Design
========

Sixteen detector columns share one differential row bus. Cell j at chip k
connects its detector across the bus with the sign s_j w_j(k), where
w_j(k) = (-1)^popcount(j and k) is the Walsh code in Sylvester order and
s_j = (-1)^f(j) with the bent function f(j) = j0 j1 xor j2 j3. A code bit
of 1 connects det_a to bus_p and det_b to bus_n. The sign scrambling keeps
the rows orthogonal and caps every chip at ten cells pushing one way, so
the peak charge per side is 500 fC (0.31 V on 1.6 pF) where plain codes
give 800 fC in chip 0.

The CTIA integrates the bus current on Cf of 1.6 pF per side for exactly
1.000 us a chip. C_R samples the output from tick 1 to 3 and C_S from
tick 8 to 16, each a 0.6 pF capacitor floating between the p and n held
nodes, and the CDS value of a chip is
V_k = (vs_p - vs_n) - (vr_p - vr_n), read at tick 30. Cell j decodes as
D_j = (1/16) sum_k s_j w_j(k) V_k. Errors are taken after subtracting a
dark frame and dividing by one gain, the mean dark-subtracted D_j of a
frame with every cell at 50 nA at the same corner.

The supply is shared with the code logic, so the path is fully
differential from the detector to the sample capacitors and ground is the
quiet rail. The OTA has an NMOS LVT input pair with its tail on ground, a
cascode whose gate tracks the tail node, fixed PMOS loads above half the
tail, NMOS common-mode sinks on the first-stage outputs and an LVT PMOS
second stage. Its Miller capacitors return to the cascode sources, which
the input pair holds to ground, so the outputs do not follow VDD above
the common-mode loop's bandwidth. The sample capacitors float between
the sides, and only the 300 fF common-mode hold of each held node carries
the common-mode tone that is left. It turns differential in proportion
to the difference of the two sides' sample-gate resistance, so the
gates are sized for equal resistance at vcm + 0.39 V and vcm - 0.39 V at
slow_cold, where the PMOS is weakest. vcm is 0.52 VDD from a matched
poly divider behind a 2.0 us low-pass.

2 Block diagram
===============

The channel's signal path runs from the sixteen cells on the row bus
through the CTIA to the two held pairs of the CDS network. The sequencer
drives the codes and the three phases through inverter drivers.

::

   det_a/b 0..15      bus_p ─┬──────────── Cf ───────────┐
     │                       │                           │
   [cell 0..15] ═════════════┤  ┌──────────────┐         │ ctia_p ──[shr]── vr_p ┐ C_R across
     │  code0..15            ├──┤ OTA (2-stage,├─────────┤        ──[shs]── vs_p ┐ C_S across
     │                       │  │  Miller, FD) │         │ ctia_n ──[shr]── vr_n ┘
   [inv drivers]    bus_n ───┴──┤              ├─────────┤        ──[shs]── vs_n ┘
     ▲                          └──────┬───────┘         │
     │                         cm_ctrl │  ┌──────┐       │
   gaucorr_sequencer                   └──┤ CMFB ├── vcm │
     clk, rst_n, run → code, ctia_rst,    └──────┘       │
     shr, shs, frame_start, chip    [reset: TG + 70 kOhm across each Cf]
                                    [bias: iref → vbn, vbp, vcm = 0.52 VDD]

3 Blocks
========

The channel contains the five analog blocks below, one subcircuit a file
in spice/, and sky130_fd_sc_hd inverters as switch drivers. The currents
are the schematic's operating points at tt, read on the design benches
of the first cut (commit a7ba045); they were not read again after this
cut's changes, none of which moved a bias or tail device. The channel
draws 0.49 mW at tt in the frames bench (README, results).

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Current at tt
   * - gaucorr_cell (16, drawn as gaucorr_array)
     - four nfet_01v8_lvt switches W 4 L 0.35, 13.3 kOhm at slow_cold
     - none
   * - gaucorr_ota
     - LVT pair 80/1 at 31 uA a side (gm1 670 uS), tracking cascode, loads
       40 uA, LVT PMOS drivers 90/0.75 at 66 uA, Cc 4.4 pF to the cascode
       sources, steering devices 8/1 from the tail to the cascode sources
     - 218 uA
   * - gaucorr_cmfb
     - 1/5 attenuators to a vcm follower with 2:3 capacitors, two
       degenerated LVT pairs with native cascodes gated by cm_ctrl, PMOS
       mirror with 15 kOhm source resistors onto cm_ctrl, 70 kOhm and
       5.6 pF zero
     - 20 uA
   * - gaucorr_cds
     - Cf 16 x 100 fF, reset res_high_po 69.6 kOhm with an LVT gate on the
       summing side, C_R and C_S 6 x 100 fF each floating between the
       sides with 3 x 100 fF from each held node to ground, behind native
       and LVT PMOS gates with half-width dummies
     - none
   * - gaucorr_bias
     - low-voltage cascode NMOS and PMOS references from iref, LVT PMOS
       cascode, vcm divider of 12 + 13 units of 80 kOhm and 3.9 pF
     - 21 uA with iref

4 Ports
=======

The channel top has the ports below. Logic inputs are VDD-level CMOS
signals from the sequencer.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, shared with the code logic
   * - iref
     - input
     - 10 uA reference current sunk by the bias block, pin at 0.90 to 1.05 V
   * - det_a0..15, det_b0..15
     - analog
     - detector terminals, 500 fF to ground each
   * - code0..15
     - input
     - code bit j of cell j for the current chip
   * - ctia_rst, shr, shs
     - input
     - reset, reset-level sample, signal sample; high closes the switch
   * - vr_p, vr_n, vs_p, vs_n
     - output
     - held reset and signal levels of the last chip. Coupling between a
       held reset line and a held signal line adds chip-to-chip memory,
       so the two run apart or shielded up to the reader
   * - ctia_p, ctia_n
     - output
     - CTIA outputs, for test

The sequencer gaucorr_sequencer has the ports below. While rst_n or run
is low, ctia_rst is high, shr and shs are low, code is FFFF hex and chip
is 0. run is sampled at tick 20 of each chip.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 16 MHz, one tick is 62.5 ns
   * - rst_n
     - input
     - asynchronous reset, active low
   * - run
     - input
     - starts frames at the next chip boundary
   * - code[15:0]
     - output
     - scrambled Walsh code of the current chip, bit j for cell j
   * - ctia_rst, shr, shs
     - output
     - phases of Section 5
   * - frame_start
     - output
     - high during chip 0 of a frame
   * - chip[3:0]
     - output
     - chip index k

5 Timing
========

A chip is 32 ticks, and every edge comes from one tick counter.

.. list-table::
   :header-rows: 1

   * - Tick
     - Event
   * - 0
     - ctia_rst opens, integration begins
   * - 1 to 3
     - shr closed, C_R tracks
   * - 8 to 16
     - shs closed, C_S tracks; integration has lasted 1.000 us at 16
   * - 17
     - ctia_rst closes
   * - 20
     - code changes to the next chip

The held levels of chip k are valid from tick 16 to tick 33 and are read
at tick 30. run is sampled at tick 20, so frames start and stop at a chip
boundary.

On reset entry (rst_n falling, in any tick) shr and shs open and the
code goes to FFFF hex at once, asynchronously. ctia_rst holds its value
on the first clock edge after rst_n falls and closes on the second, so
the reset switch closes one to two clock periods after both sample gates
have opened; rst_n must stay low for at least one clock period. The idle
state is reached while the clock runs, and every output is known from
the fourth clock edge of a power-up reset (logic bench, Section 9).

Every run opens with a lead-in chip: after a reset or an idle spell the
first active chip is chip 15 of the code table, with its code, phases
and chip index, and frame_start rises on the chip after it. C_R and C_S
are disconnected while the sequencer idles, so each takes its whole
step from the CTIA in the lead-in chip (failure note First chip after
start-up reads 2.6 mV off), and chip 0 of the first frame finds them
with the history of a running channel. The first frame after run is
therefore valid, and the frames bench decodes its dark frame from the
first frame after the run starts. The sequencer bench checks that every
frame_start follows a chip in which C_S has tracked (Section 9).

6 Performance
=============

The table below gives every row of the specification, and the project's
own rows after them, with its worst figure at each corner, over mismatch
samples and conditions, and the source of the figure. The channel's rows
come from the five extracted blocks (array, bias, OTA, CMFB and CDS
network), with the kit's drivers as netlists and the wiring between the
blocks as the couplings and loads of Section 10. The model's rows come
from the real-number model, whose parameters the model bench takes from
block runs on the same extracted blocks at the same corner. The logic
and flow rows have no analog corner and stand under tt. Every figure is
from one run of the CI script in a clean clone of commit d9bfd9f on
2026-12-23 with an empty HOME, which ran ``signoff run`` on every
configuration (the seven configurations of kind analog ended SIGNOFF
PASS, and the models configuration SIGNOFF OPEN with
startup_cm_excursion, the one row that it misses, in signoff/pending).

The dark offset before subtraction, which the specification asks to be
reported, was 0.044, 0.042 and 0.047% of full scale at tt, slow_cold
and fast_hot in the frames bench of that run, and 0.044, 0.042 and
0.047% on the whole extracted channel (channel_frames, Section 10).

.. results table: generated by python3 -m gaucorr.results

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - decode_error_typ
     - at most 1
     - % of full scale
     - 0.0461
     -
     -
     - extracted blocks
   * - decode_error
     - at most 2
     - % of full scale
     - 0.0461
     - 0.07553
     - 0.04529
     - extracted blocks
   * - crosstalk
     - at most 0.5
     - % of full scale
     - 0.01119
     - 0.01546
     - 0.02112
     - extracted blocks
   * - phase_gap
     - at least 0
     - ns
     - 61.63
     - 61.39
     - 61.68
     - extracted blocks
   * - power
     - at most 2.2
     - mW
     - 0.4927
     -
     -
     - extracted blocks
   * - ctia_phase_margin
     - at least 55
     - deg
     - 75.82
     - 81.56
     - 70.59
     - extracted blocks
   * - cmfb_phase_margin
     - at least 50
     - deg
     - 71.21
     - 68.12
     - 68.54
     - extracted blocks
   * - startup
     - at most 32
     - us
     - 24.52
     - 28.69
     - 22.82
     - extracted blocks
   * - supply_rejection
     - at least 40
     - dB
     - 57.01
     - 54.5
     - 56.76
     - extracted blocks
   * - supply_rejection_stretch
     - at least 50 (stretch)
     - dB
     - 57.01
     - 54.5
     - 56.76
     - extracted blocks
   * - cds_noise
     - at most 0.8
     - mV rms
     - 0.4497
     - 0.433
     - 0.4739
     - extracted blocks
   * - snr
     - at least 46
     - dB
     - 53.17
     - 53.38
     - 53.04
     - model, block runs on extracted blocks
   * - snr_stretch
     - at least 52 (stretch)
     - dB
     - 53.17
     - 53.38
     - 53.04
     - model, block runs on extracted blocks
   * - model_agreement
     - at most 0.5
     - % of full scale
     - 0.1072
     - 0.02528
     - 0.01277
     - model, block runs on extracted blocks
   * - logic_bench
     - at most 0
     -
     - 0
     -
     -
     - RTL in Icarus
   * - logic_reset
     - at most 0
     -
     - 0
     -
     -
     - RTL in Icarus
   * - flow_violations
     - at most 0
     -
     - 0
     -
     -
     - routed sequencer
   * - flow_setup_slow
     - at least 0
     - ns
     - 9.087
     -
     -
     - routed sequencer
   * - flow_hold_slow
     - at least 0
     - ns
     - 0.783
     -
     -
     - routed sequencer
   * - flow_setup_fast
     - at least 0
     - ns
     - 11.31
     -
     -
     - routed sequencer
   * - flow_hold_fast
     - at least 0
     - ns
     - 0.21
     -
     -
     - routed sequencer
   * - supply_rejection_band
     - at least 40
     - dB
     - 47.78
     - 47.83
     - 49.08
     - extracted blocks
   * - supply_rejection_band_stretch
     - at least 50 (stretch)
     - dB
     - 47.78
     - 47.83
     - 49.08
     - extracted blocks
   * - startup_cm_excursion
     - at most 0.2
     - V
     - 0.9339
     - 0.8452
     - 1.02
     - extracted blocks

.. end of results table

The drawn blocks' and assemblies' own rows come from their extracted
layouts alone, one configuration of kind analog a cell. The channel's
rows judge frames after a different frame on the whole extracted
channel, with every coupling between its nets (Section 10).

.. drawn core table: generated by python3 -m gaucorr.results

.. list-table::
   :header-rows: 1

   * - Configuration: row
     - Limit
     - Unit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - gaucorr_array: array_ron_max
     - at most 50
     - kOhm
     - 2.917
     - 18.86
     - 1.66
     - extracted
   * - gaucorr_bias: bias_vcm_error
     - at most 5
     - mV
     - 1.563
     - 1.404
     - 1.721
     - extracted
   * - gaucorr_ota: ota_gain_min
     - at least 70
     - dB
     - 76.52
     - 77.75
     - 72.98
     - extracted
   * - gaucorr_cmfb: cmfb_cm_error
     - at most 10
     - mV
     - 1.673
     - 6.922
     - 7.486
     - extracted
   * - gaucorr_cds: cds_injection_inl
     - at most 0.15
     - % of span
     - 0.0001194
     - 0.0001551
     - 7.608e-05
     - extracted
   * - gaucorr_ctia: psrr_core_min
     - at least 40
     - dB
     - 62.05
     - 60.13
     - 61.81
     - extracted
   * - gaucorr_ctia: psrr_core_stretch
     - at least 50 (stretch)
     - dB
     - 62.05
     - 60.13
     - 61.81
     - extracted
   * - gaucorr_channel: channel_dark_offset
     - at most 0.25
     - % of full scale
     - 0.04448
     - 0.04169
     - 0.04704
     - extracted
   * - gaucorr_channel: channel_decode_error_typ
     - at most 1
     - % of full scale
     - 0.06
     -
     -
     - extracted
   * - gaucorr_channel: channel_decode_error
     - at most 2
     - % of full scale
     - 0.06
     - 0.05043
     - 0.06014
     - extracted
   * - gaucorr_channel: channel_crosstalk
     - at most 0.5
     - % of full scale
     - 0.03563
     - 0.03873
     - 0.0315
     - extracted

.. end of drawn core table

Each configuration plants its faults, one patch a fault applied to a
copy of the project, and requires the check named below to fail. In the
run of commit d9bfd9f every fault failed its check.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Fails
   * - cmfb_sense_polarity
     - CMFB sense and reference pairs drain into swapped sides, in the
       schematic and the layout, so the common-mode loop turns positive
     - cmfb_phase_margin
   * - cell_crossed_bus
     - the crossed switch of det_b in every cell goes to bus_n, in the
       cell's schematic and in the drawn array, so a cell puts charge on
       the bus only in chips where its code is 1; the model's block runs
       drive their charge through cells whose code is 1 and do not see it
     - model_agreement (446 to 447% of full scale at the three corners)
   * - array_code_swap (gaucorr_array)
     - one column's code and code_b lines land on each other's gates in
       the drawn array
     - LVS
   * - shs_window_inclusive
     - shs opens a tick late, on the clock edge on which ctia_rst closes
     - logic_bench
   * - ota_missing_via (gaucorr_ota)
     - the via stack under the n-side Miller drop is left out of the
       drawn OTA
     - LVS

startup_cm_excursion is unmet and stands in Section 12. With the fault
cmfb_sense_polarity applied to a copy, cmfb_stb gave no crossing at any
corner, so cmfb_phase_margin fails.

7 Curves
========

The curves below are drawn by ``python3 -m gaucorr.plots`` (``make
datasheet``) from the run folders of one sign-off run, named in each
caption, at the three sign-off corners; the model's linearity comes from
``make linearity`` on the model parameters of the same run.

.. figure:: img/decode.png

   Figure 1. Sixteen unequal currents (6.25 to 50 nA), applied and
   decoded at tt, and the error of each cell at every corner after dark
   subtraction and one gain normalisation (frames bench, extracted
   blocks).

.. figure:: img/psrr.png

   Figure 2. Rejection from VDD to the held CDS value against frequency,
   the worst of the mismatch samples and both output swings at each
   corner (psrr bench, extracted blocks). One row is read at the 1 MHz
   tone and one at the worst point from 100 kHz to 16 MHz.

.. figure:: img/noise.png

   Figure 3. Differential output noise density of the CTIA in the
   integrating phase at 85 C, and the same after the CDS weight
   4 sin^2(pi f T), T = 812.5 ns (noise bench, extracted blocks).

.. figure:: img/ctia_loop.png

   Figure 4. Differential loop gain and phase of the CTIA in the reset
   and integrating phases (ctia_stb bench, extracted blocks).

.. figure:: img/cmfb_loop.png

   Figure 5. Common-mode loop gain and phase at vcm and at full swing
   (cmfb_stb bench, extracted blocks). Near 50 kHz the phase comes
   within 15 to 22 degrees of -180 with 43 to 48 dB of gain left; the
   loop rings only once it has lost 20 dB of gain (Section 12).

.. figure:: img/startup.png

   Figure 6. Start-up: output common mode from vcm and the worse bias
   branch from 10 uA for the five cases of the startup bench; the grey
   bands are the settle bounds. The common mode reaches vcm with one
   overshoot in cases a and d, and passes through it from a rail in
   cases c and e before the CMFB holds it (Section 12).

.. figure:: img/model_linearity.png

   Figure 7. Real-number model: decoded value less applied current of
   each cell swept from 0 to 50 nA in 41 steps, the other fifteen at
   25 nA, in % of full scale.

8 Real-number model
===================

``rtl/gaucorr_channel_model.sv`` is a SystemVerilog model of the channel
in real and logic types, driven by gaucorr_sequencer itself. Each chip
integrates the coded sum of the sixteen currents and the dark current on
Cf from the falling edge of ctia_rst; each sample gate holds the level
that it tracked when it opens:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - bus current of chip k
     - I_k = sum_j (code_j ? +I_j : -I_j)
   * - charge since ctia_rst fell
     - q = I_k t_ped + (I_k + I_dark) t
   * - integrator level
     - level = v_rel + u (1 + a u + b u^2), u = G q
   * - held level of a gate
     - held = level - lag dlevel/dt + inject + follow level
   * - CDS value
     - V_k = held_s - held_r + m V_(k-1) + sigma n_k

Here G is the integrator gain, a and b its change over the swing, t_ped
the pedestal that the reset resistor leaves, lag the first-order
settling of each sample path behind the ramp, inject and follow the
constant and signal-dependent injection of each gate, m the lag-one
memory of the CDS and n_k a unit Gaussian from a seeded generator.

The model bench (``python3 -m gaucorr.model``, a command bench of the
sign-off) makes every number it uses at the corner that signoff sets.
One transistor run of the CTIA with the bias and the cells of chip 0
drives twelve chips of chosen bus charge (0, 1, 10, -10, 5, -5, 2.5 and
-2.5 cells at full scale, and dark chips), and a least-squares fit gives
the parameters; the first chip only gives the second its past. That run
carries the fixture's wiring, in which the coupling between each held
reset line and signal line of the channel's extraction is kept between
the two nodes (Section 10), so the memory m is fitted with the channel's
held-line wiring. .noise of the integrating phase with the CDS weight,
plus the sampled kT/C of C_R and C_S at the corner's temperature, gives
sigma. One transistor run of the channel with the sequencer, after the
run's lead-in chip, drives frame lit10 (cells 0, 5, 6, 7, 9, 10, 11, 13,
14 and 15 at full scale) and then frame uneven (sixteen currents near 0
or 50 nA, Section 10), so the last chip of lit10 reaches the judged
frame through the memory. The model runs the same two frames, and a
record of 4000 noisy frames of the sixteen unequal currents of the
frames bench, in Icarus. snr_db is the worst cell's full scale over the
rms of its decoded value across the record; agreement_pct is the largest
difference of the decoded cells of frame uneven, model against
transistors, in % of full scale. The SNR is taken at each corner's own
temperature; fast_hot is at 85 C, the temperature of the noise budget.

The parameters that the model bench fitted at each corner in the
sign-off run of commit d9bfd9f (clean-clone CI run, Section 6) are below,
copied from its parameter files. The fitted dark current is an offset
term of the fit, not a leakage: it is negative at slow_cold.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - gain, G (V/pC)
     - 1.1778
     - 1.0328
     - 1.3459
   * - curvature, a (1/V)
     - -4.64e-05
     - 2.18e-04
     - 1.45e-05
   * - compression, b (1/V^2)
     - -2.79e-03
     - 2.25e-03
     - -4.25e-04
   * - pedestal_time, t_ped (ns)
     - 76.6
     - 107.6
     - 48.7
   * - release_step, v_rel (uV)
     - -7.7
     - 91.7
     - -10.2
   * - dark_current, I_dark (fitted offset) (pA)
     - 2.64
     - -13.93
     - -1.06
   * - lag_r, lag of C_R (ns)
     - 1.38
     - 2.03
     - 1.05
   * - lag_s, lag of C_S (ns)
     - 1.43
     - 1.80
     - 1.11
   * - inject_r, inject of shr (uV)
     - -48.8
     - -36.1
     - -64.6
   * - follow_r, follow of shr (%)
     - -0.844
     - -0.535
     - -0.960
   * - inject_s, inject of shs (uV)
     - -31.2
     - -23.0
     - -40.4
   * - follow_s, follow of shs (%)
     - -0.765
     - -0.489
     - -0.924
   * - memory, m (ppm)
     - 371
     - 161
     - 254
   * - noise_rms, sigma (mV rms)
     - 0.4097
     - 0.3517
     - 0.4739

Records too long for the sign-off run on the model through ``make
linearity`` and ``make averaging`` with the parameters of the sign-off
run at each corner. Linearity sweeps each cell from 0 to 50 nA in 41
steps with the others at 25 nA, noise off, and gives the worst INL
against each cell's best line and the worst error after dark subtraction
and one gain normalisation, against the 1% of the decode row at tt.
Averaging runs 12,800 noisy frames of the unequal currents (seed 1) and
gives the decoded noise of the mean of N frames, which must stay within
10% of sigma over the square root of N.

The records on the parameters of each corner gave the figures below.

.. list-table::
   :header-rows: 1

   * - Record, figure
     - tt
     - slow_cold
     - fast_hot
   * - linearity, worst INL (% of full scale)
     - 0.0050
     - 0.0028
     - 0.0036
   * - linearity, worst error (% of full scale)
     - 0.0552
     - 0.0272
     - 0.0322
   * - averaging, 1 frame: noise (uV), SNR (dB), ratio to sigma/sqrt(N)
     - 102.5, 53.32, 1.000
     - 88.0, 53.53, 1.000
     - 118.6, 53.20, 1.000
   * - averaging, 4 frames: noise (uV), SNR (dB), ratio to sigma/sqrt(N)
     - 51.3, 59.33, 1.002
     - 44.1, 59.54, 1.002
     - 59.4, 59.20, 1.002
   * - averaging, 16 frames: noise (uV), SNR (dB), ratio to sigma/sqrt(N)
     - 25.7, 65.33, 1.003
     - 22.1, 65.54, 1.003
     - 29.7, 65.21, 1.003
   * - averaging, 64 frames: noise (uV), SNR (dB), ratio to sigma/sqrt(N)
     - 13.0, 71.27, 1.012
     - 11.1, 71.49, 1.012
     - 15.0, 71.15, 1.012

Every record passed (make linearity and make averaging on the parameter
files of the sign-off run of commit d9bfd9f). The decode error of the
linearity record is a gain spread between the cells of a few hundredths
of a percent, which the one gain normalisation leaves; the sweeps bend
by less than 0.005% of full scale. The model's noise is white from chip
to chip, so the averaging record shows only what the decoder and the
memory term do to it; flicker noise across frames is not in the model.

9 Sequencer verification and flow
=================================

gaucorr_sequencer is checked by two Icarus benches run by the logic
bench (``benches/logic/run_logic.sh``) and by the stock OpenROAD flow
(``flow/run_flow.sh``), both command benches of the sign-off.

- ``gaucorr_sequencer_tb`` runs the sequencer beside a reference model of
  the phase table of Section 5: every code word of a frame against the
  sign-scrambled Walsh matrix, every phase edge at its tick, reset and
  the two sample phases never overlapping, the idle state while rst_n or
  run is low, run starting and stopping at a chip boundary, and rst_n
  asserted at fifteen ticks of an active chip, 1 ns after and 1.5 ns
  before a clock edge, and a lead-in chip in which C_S tracks before
  every frame that starts from idle. It prints bench_failures.
- ``gaucorr_sequencer_reset_tb`` holds rst_n low over power-up and
  counts every output that is unknown from the fourth clock edge of
  reset on; it prints reset_unknowns.
- The flow synthesises the RTL with Yosys (slang front end), places and
  routes it on sky130hd at 16 MHz with timing repair at the ss -40 C
  1.60 V and ff -40 C 1.95 V Liberty corners, and then times the routed
  design with its extracted parasitics in OpenSTA at each slow (ss at
  -40 C and 100 C, 1.60 V) and fast (ff at -40 C and 100 C, 1.95 V)
  library with a 5% derate, taking the worst. The outputs must settle
  within a fifth of a tick of the clock edge. Products stay in
  build/flow.

The sign-off run of commit bf7f08c gave the figures below (the flow's
cell counts are from the run of commit 0e16154, as the flow's log does
not print them); the rows stand under tt in Section 6.

.. list-table::
   :header-rows: 1

   * - Bench
     - Checked
     - Figure
   * - gaucorr_sequencer_tb
     - 84 frames, 3374 phase edges, 3928 phase gaps, 30 resets,
       143 changes of run and 42 lead-in chips
     - bench_failures = 0
   * - gaucorr_sequencer_reset_tb
     - every output over 288 clocks
     - reset_unknowns = 0
   * - flow, route
     - 35 flip-flops and 97 other logic cells; 2068 um2 of cells, fill
       left out, on a 5652 um2 die
     - route_violations = 0
   * - flow, slow corner
     - worst setup and hold slack
     - 9.087 ns, 0.783 ns
   * - flow, fast corner
     - worst setup and hold slack
     - 11.312 ns, 0.210 ns

The mended reset entry was judged by the sequencer bench before and
after the fix: the RTL before it gave bench_failures = 24, every one a
ctia_rst closing 1 ns after shr or shs opened (review finding 16).

10 Drawn channel
================

The five analog blocks (the OTA, the CMFB, the CDS network, the cell
array and the bias) are drawn by one klayout.db script
(``layout/gaucorr_core.py``, one module a block and one for each
assembly) from the kit's devices, which Magic's device generators
supply, and straight wires. ``make layout`` writes the GDS to build/layout. Every
leaf has its two halves mirrored about a vertical axis.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Matching
   * - gaucorr_ota
     - 98.9 x 164.2
     - input pair as A B B A A B B A between dummies, tail split in two
       halves beside them, steering devices at the row ends; Miller
       capacitors as 8 units a side in
       columns p n n p inside a dummy ring
   * - gaucorr_cmfb
     - 212.8 x 161.4
     - the four sense devices in one row d Sp Ra Rb Sn Sn Rb Ra Sp d on
       one centroid; degeneration, tails, cascodes and mirror halves
       placed in matched pairs; attenuators mirrored, their capacitors
       as unit rows with dummies
   * - gaucorr_cds
     - 116.5 x 242.8
     - Cf as one array of 100 fF units, columns p n p n between dummies;
       C_R, C_S and the common-mode hold units in mirrored columns;
       gate rows mirrored, phase lines rising as mirrored pairs
   * - gaucorr_ctia
     - 232.0 x 587.3
     - CDS at the bottom, the OTA and the CMFB above it mirrored in x, so
       the summing nodes run straight up on their own sides and only
       ctia_p and ctia_n cross, once, above the OTA

Each leaf and the assembled core have a configuration of kind analog
(signoff/gaucorr_LEAF.toml) that runs the kit's DRC in KLayout and
Magic, LVS with Magic and netgen, and capacitance extraction, and holds
the extracted cell to one row of its own. The rows and their figures are
in the second results table of the README. The supply rejection
of the whole extracted core, with every sample of the 20-seed run at
every corner, is the row of the gaucorr_ctia configuration.

.. figure:: img/layout_ctia.png

   Figure 8. The assembled gaucorr_ctia: CDS network at the bottom, OTA
   in the middle and CMFB on top.

The sixteen cells are drawn by the same script as a further leaf,
gaucorr_array, 228.0 x 12.3 um. Each cell is two two-finger switches
whose bus drains are shared, and the pair is its own mirror image with
bus_p and bus_n, code and code_b exchanged. The columns stand at a pitch
of 12.5 um, with a dummy cell tied to vss at each end, so that the
eighteen columns span the width of the drawn core. bus_p and bus_n run
the whole length on met2 between two vss shields and change tracks at
the middle of the array, so each line spends half its length on each
track and both pins lie on the lower track. Every code line crosses both
bus lines on met3, and a vss line parts it from the bus stubs of its
cell. The pins lie on the edges as below (cell j has its axis at
x_j = 19.25 + 12.5 j um for j up to 7 and 21.25 + 12.5 j um above).

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Place (um)
   * - det_aj, det_bj
     - met3
     - top edge (y = 12.3) at x_j - 2.26 and x_j
   * - code_tj, code_bj
     - met3
     - bottom edge at x_j - 4.0 and x_j + 4.0
   * - bus_p, bus_n
     - met2
     - left and right end, y = 2.0
   * - vss
     - met2
     - both ends, y = 1.0 and 4.0

The extracted array loads each bus line with 34.2 fF (bus_p) and 34.5 fF
(bus_n) to vss and 21.8 fF between them, and every code line couples to
the two bus lines within 0.007 fF of each other. The row of the array's
configuration (signoff/gaucorr_array.toml) holds the worst of the 64
extracted switches, each conducting at vcm + 50 mV with its code driven
through the kit's inverters, to the 50 kOhm of the cell switch budget
in every one of 20 mismatch samples at each corner. The table below
gives the worst switch without mismatch and over the samples, and the
spread of the 64 switches (largest over smallest resistance) over the
samples, which is printed for information and has no row. The figures
come from the sign-off runs of that configuration on commit ab90c98
(no mismatch) and on commit 1e8b334 (the samples), with one layout. The planted fault
array_code_swap, which lands one column's code lines on the wrong
gates, fails the array's LVS.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - worst switch on-resistance, no mismatch (kOhm)
     - 2.57
     - 13.3
     - 1.56
   * - array_ron_max, worst over 20 samples (kOhm)
     - 2.92
     - 18.9
     - 1.66
   * - spread over 20 samples
     - 1.14 to 1.25
     - 1.44 to 1.84
     - 1.07 to 1.12

.. figure:: img/layout_array.png

   Figure 9. The middle of gaucorr_array: cells 5 to 9 above the shielded
   bus pair, which changes tracks between cells 7 and 8.

The bias generator is drawn by the same script as a leaf of the channel
(``layout/bias.py``), 92.4 x 152.4 um. Its vcm divider is one row of the
25 units between two dummies, the bottom string on the even places and
the top string on the odd ones, so the strings alternate along the row
and a gradient across it moves both by the same fraction. The two
strings meet at vcm in the two leftmost units, next to the filter
column, and the top string reaches vdd at the far right. The reference
and its two copies stand side by side with the reference in the middle
and each cascode straight above its device, and the PMOS cascode and its
replica stand side by side between dummies. vcm runs along the top edge
between two vss lines and couples 0.02 fF to vdd and nothing to vbn or
vbp in the extraction. The pins are placed as below, in the leaf's own
coordinates, with vbn, vbp and vcm on the edge that faces the core.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - x, y (um)
   * - vbn
     - left
     - met2
     - 0.2, 2.2
   * - vbp
     - left
     - met2
     - 0.2, 26.98
   * - vcm
     - left
     - met2
     - 0.2, 150.41
   * - iref
     - bottom
     - met3
     - 19.93, 0.3
   * - vdd
     - bottom
     - met3
     - 91.44, 0.3
   * - vss
     - bottom
     - met1
     - 3.0, 0.3

Its configuration (signoff/gaucorr_bias.toml) holds the extracted leaf
to vcm within 5 mV of 13/25 VDD over the 20 mismatch seeds at every
corner (bias_lines bench). The CMFB may leave the output common mode
10 mV from vcm, and an error of vcm adds to that one for one, so half
that budget is allowed. The worst of the 60 samples is 1.72 mV, at
fast_hot. Inside the leaf the extraction adds 114 fF to vbn, 110 fF to
vbp and 195 fF to vcm, almost all of it to the supplies and the bypass
or filter plates.

.. figure:: img/layout_bias.png

   Figure 10. gaucorr_bias: reference devices and bypass capacitors at
   the bottom, the vcm filter column and the interleaved divider above.

The same script assembles gaucorr_channel, 357.2 x 644.6 um, from the
GDS of the signed-off core, the array and the bias, with the kit's
sky130_fd_sc_hd inverters placed as cells. The core keeps its own
coordinates. The array lies under it, turned so that its detector pins
form the channel's bottom edge, and each column's pair of inv_1 code
drivers, with its own tap cell, stands between that column's two code
lines above the array. The bus pair leaves the array at its two ends and
rises beside the core on met4 between two vss shields, the same way on
both sides, to the summing ports at the core's sides. Outside the blocks
the extraction of the layout of commit b8efa5f, unchanged since (the
wire loads of ``make wiring``), gives bus_p 45.5 fF and bus_n 45.3 fF of
wiring to ground, 0.45 and 0.44 fF to their own side's output and 0.10
fF to each held line of that side, and bus_n a further 0.21 fF to vbn.
Every line that crosses one riser crosses the other too: the code and
phase inputs run on met2 from the left edge across the whole width, and
the held levels of each side leave on their own side. The phase drivers
(inv_2 for the reset, inv_8 for the two sample phases, each a complement
then a true gate) sit under the core's phase pins and feed them on met3.
The bias stands right of the core with its three lines on met3 lanes to
the core's bias pins, and its supplies reach the channel's supply straps
on met4.

The held levels leave the core on met4 and run to the edges on met3, the
reset line 3 um below the core and the signal line 6 um below it, with a
1 um vss shield between them and a met4 vss shield between their two
risers. The shield is tied to the core's vss rail, the bus shields and
the bias's vss riser. When C_S re-acquires at tick 8 the signal line
steps to the output, and whatever of that step a held reset line picks
up stays in the next chip's CDS value. The channel's own extraction of
the same layout couples vr_p to vs_p by 1.44 fF and vr_n to vs_n by 1.43
fF, of which the core holds 1.42 and 1.41 fF, and each reset line to the
other side's signal line by 1.34 fF, inside the core. The two kinds
nearly cancel in the differential value, and the memory that the model
bench fits with this wiring is 371 ppm of the previous chip's value at
tt (Section 8). The held n lines leave on the bias's side and carry 21
fF of wiring to ground against 11 fF on the p lines.

The script also writes a LEF view, build/layout/gaucorr_channel.lef,
with every port on its own metal and the whole area obstructed on every
routing layer, so that a larger top or a digital flow can place the
channel.

The channel's configuration (signoff/gaucorr_channel.toml) runs DRC and
LVS of the whole channel, its extraction and the LEF check, and
simulates the whole extracted channel, with every coupling between its
nets and the sequencer through d_cosim, over six frames (channel_frames
bench). A dark frame and a full-scale one give the subtraction and the
gain. Frame uneven (cells 0 to 15 at 0.6, 49.0, 48.8, 48.6, 48.4, 0.8,
1.0, 1.2, 0.4, 49.6, 49.4, 49.2, 49.8, 50.0, 0.0 and 0.2 nA) follows frame
lit10, and frame hot2 (cell 2 alone at full scale) follows frame lit6
(cells 1, 2, 3, 4, 8 and 12), so each judged frame starts on the last
chip of a different scene. Its rows are the decode error of uneven (1%
at tt, 2% at every corner), the crosstalk of hot2 (0.5%) and the dark
offset before subtraction (0.25%). The dark offset is removed by
subtraction, so that row watches the drawn wiring rather than the
decode: unequal loading of the bus pair or of a code line's crossings
lands on it. Its limit is five times the figure of the schematic
channel.

Every bench of the models configuration simulates the five blocks from
their own extractions, and ``make wiring`` (``gaucorr/wiring.py``) adds
the wiring between them from the extraction of the channel. A coupling
between two nets that the benches drive (every net between the blocks
but the code lines, which inverters hold and which change only in
reset) is kept as a capacitor between the two nodes, less what the
blocks' extractions hold between the same ports, where that is 0.01 fF
or more. The rest of each net's capacitance, less what the blocks hold
on its ports, is added to ground. The generator writes
benches/channel_wiring.inc for the benches of the whole channel and
benches/fixture_wiring.inc for the CTIA fixture. Both are generated and
committed with the layout that they come from.

.. figure:: img/layout_channel.png

   Figure 11. gaucorr_channel: the core above, the bias to its right,
   the code drivers and the array at the bottom (``make pictures``).

11 Design benches and crossings
===============================

The design benches below are run outside CI by ``make sweeps``, through
``signoff sim`` at the three corners on the extracted leaves. The table
gives the figures of the run on the circuits of commit 632bb71 (layout of
commit 6d8f6da for the cds_switch rows).

.. list-table::
   :header-rows: 1

   * - Deck
     - Figure
     - tt
     - slow_cold
     - fast_hot
   * - ota_gain
     - least open-loop gain over vcm +/- 0.5 V (dB)
     - 76.5
     - 77.8
     - 73.0
   * - cell_ron
     - cell on-resistance at vcm + 50 mV (kOhm)
     - 2.57
     - 13.3
     - 1.56
   * - cell_ron
     - cell leakage (pA)
     - 0.04
     - 0.007
     - 14.5
   * - cds_switch
     - R of the reset path (kOhm)
     - 70.5
     - 76.8
     - 64.0
   * - cds_switch
     - reset settling to 1 mV after a 0.8 V chip (ns)
     - 587
     - 741
     - 534
   * - cds_switch
     - bow of the CDS value over ramps up to the ten-cell slope (% of a
       cell's full scale, one chip)
     - 0.046
     - 0.19
     - 0.0004
   * - cds_switch
     - held difference moving from tick 18 to 30 on a 0.8 V level, as the
       outputs return to vcm under reset (uV); a gain term, which the
       full-scale normalisation removes
     - 536
     - 493
     - 581
   * - bias_op
     - unit NMOS and PMOS current at 0.25 V (uA)
     - 10.08, 10.07
     - 10.02, 10.02
     - 10.16, 10.14
   * - bias_op
     - vcm low-pass time constant (us)
     - 1.99
     - 2.40
     - 1.60
   * - bias_startup
     - bias and vcm settled after a 20 us ramp (us)
     - 24.6
     - 26.0
     - 23.3
   * - cosim_smoke
     - shr, shs and ctia_rst edges after ctia_rst falls in the lead-in
       chip, then frame_start and the fall of code bit 5 in chip 0
       (ticks; signoff sim at tt, commit of the lead-in chip)
     - 1, 3, 8, 16, 17, 32, 52
     - same
     - same

ota_loop, the first cut's open-loop and loop-gain bench, found no
operating point after the compensation and CMFB changes and was removed;
ctia_stb and cmfb_stb hold the loops and ota_gain the open-loop gain.

The shortest bench of each block was run once more at the crossings of
the supply, temperature and passive ranges by ``make crossings``
(benches/crossings.toml, schematic, on the circuits of commit bf7f08c).
The table below gives the figures that each bench is there for.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss, -40 C, 1.62 V
     - ff, 85 C, 1.62 V, passives low
     - ss, passives low
     - ff, passives high
     - ss, 85 C, 1.62 V
   * - cell_ron, on-resistance (kOhm)
     - 13.3
     - 3.63
     - 13.3
     - 1.56
     - 6.53
   * - ota_gain, least gain over vcm +/- 0.5 V (dB)
     - 79.4
     - 69.7
     - 79.2
     - 74.0
     - 73.9
   * - cmfb_stb, phase margin (deg)
     - 75.6
     - 69.9
     - 72.1
     - 75.7
     - 75.7
   * - cmfb_stb, common-mode error (mV)
     - -3.9
     - 2.3
     - -3.3
     - 7.2
     - -1.1
   * - ctia_stb, phase margin (deg)
     - 82.5
     - 70.1
     - 75.2
     - 78.2
     - 78.8
   * - psrr, rejection at the held value, nominal (dB)
     - 66.7
     - 62.4
     - 64.9
     - 71.1
     - 65.2
   * - cds_switch, reset settling (ns)
     - 642
     - 667
     - 649
     - 771
     - 701
   * - cds_switch, ramp bow (% of a cell)
     - 0.56
     - 0.043
     - 0.97
     - 0.004
     - 0.086
   * - bias_op, vcm low-pass (us)
     - 2.37
     - 1.58
     - 1.39
     - 2.69
     - 2.52
   * - bias_op, vbp copy cascode Vds (V)
     - 0.114
     - 0.357
     - 0.178
     - 0.640
     - 0.277

Every figure held but one: ota_gain reads 69.7 dB at ff, 85 C and 1.62 V
against the 70 dB of the gain budget, which is listed in
signoff/pending. At that crossing the frames bench decoded within
0.015% of full scale with 0.004% crosstalk (schematic, signoff sim on
benches/crossings.toml, commit 632bb71), so the decode rows do not feel
it. The wider sample gates that hold the supply band at slow_cold raise
the ramp bow at the slow crossings to 0.56 and 0.97% of a cell, a
design figure with no row; the decode error at slow_cold is 0.061% of
full scale (Section 6).

12 Open items
=============

Every part of the specification's channel is built; its later work, the
four-row group, is not. The items below are open or accepted; each
stands in signoff/pending with its reason.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - ota_gain at ff, 85 C, 1.62 V
     - 69.7 dB against the 70 dB of the gain budget (crossing run,
       schematic, commit 632bb71); the frames bench at that crossing
       decodes within 0.015% of full scale. Accepted.
   * - vbp copy cascode of the bias
     - 0.114 V of Vds at slow_cold, 0.2% current error at 1.62 V and 1%
       at 1.50 V. Accepted, not mended.
   * - frames bench run time
     - 9.8 minutes at tt run alone, with the five blocks extracted,
       against the 8 minutes that the plan allows; within half of its
       40-minute limit on a machine a third slower (failure note Frames
       bench over its time budget). Accepted.
   * - supply_rejection_band_stretch
     - 47.8, 47.8 and 49.1 dB at tt, slow_cold and fast_hot against the
       50 dB aim (clean-clone CI run of commit d9bfd9f); the worst seeds are set by mismatch of the amplifier's
       halves near 3.5 to 5 MHz, where the output common mode peaks
       (failure note Supply rejection band at slow_cold). Not mended.
   * - four rows with the on-chip correlator
     - the specification's later work (the architecture, Section 8): the
       four-row group, the row ADC, its reference and the correlator are
       not built yet, and the design review's findings 17 to 21 on that
       plan have no run yet.
   * - startup_cm_excursion
     - the project's row on the output common mode's largest distance
       from 13/25 of VDD after it first comes within 50 mV of it reads
       0.934, 0.845 and 1.020 V at tt, slow_cold and fast_hot against 0.2 V (clean-clone CI run of commit bf7f08c),
       from case c, where the outputs fall from VDD through vcm to ground
       before the CMFB, its integrator wound down with vcm still behind
       its low-pass, turns the sinks back on; case e, where the outputs
       float to a rail before iref arrives, follows. The 13 MHz ringing
       that the row was written for is mended by the OTA's steering
       devices. Three recorded attempts (the steering devices, two
       anti-windup clamps on cm_ctrl and a keep-alive of the bias) left
       case c at best at 0.51 to 0.84 V (failure note Start-up
       common-mode excursion after a pass through vcm). Out of reach
       without a start-up path for vcm; not mended.
   * - common-mode phase below the crossover
     - between 10 and 300 kHz the loop has two integrators and its phase
       comes within 15 to 22 degrees of -180 near 50 kHz (Figure 5). A
       diagnostic run with the CMFB's view of the common mode scaled
       down shows a 34% undershoot to a step with 20 dB less loop gain
       and none at the nominal gain; the gain near the crossover moves
       by under 5 dB over the corners and the swing. Accepted.

