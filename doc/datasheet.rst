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
the common-mode loop's bandwidth; with floating sample capacitors no
common-mode current flows through the sample gates, so what common-mode
tone is left does not turn differential. vcm is 0.52 VDD from a matched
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
   * - gaucorr_cell (16)
     - four nfet_01v8_lvt switches W 4 L 0.35, 13.3 kOhm at slow_cold
     - none
   * - gaucorr_ota
     - LVT pair 80/1 at 31 uA a side (gm1 670 uS), tracking cascode, loads
       40 uA, LVT PMOS drivers 90/0.75 at 66 uA, Cc 4.4 pF to the cascode
       sources
     - 218 uA
   * - gaucorr_cmfb
     - 1/5 attenuators to a vcm follower, two degenerated LVT pairs with
       native cascodes gated by cm_ctrl, PMOS mirror with 15 kOhm source
       resistors onto cm_ctrl, 120 kOhm and 4 pF zero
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
     - held reset and signal levels of the last chip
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
     - phases of Section 4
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

6 Performance
=============

The table below gives every row of the specification with its worst
figure at each corner, over mismatch samples and conditions, and the
source of the figure. The channel's rows come from the extracted OTA,
CMFB and CDS network, with the cells, the bias, the drivers and the
wiring between the leaves as netlists with junction areas and the wire
loads they state. The model's rows come from the real-number model,
whose parameters the model bench takes from block runs on the same
extracted leaves at the same corner. The logic and flow rows have no
analog corner and stand under tt.

.. results table: generated by python3 -m gaucorr.results
.. end of results table

The drawn core's own rows come from its extracted layouts alone, one
configuration of kind analog a cell.

.. drawn core table: generated by python3 -m gaucorr.results
.. end of drawn core table

10 Drawn core
=============

The OTA, the CMFB and the CDS network are drawn by one klayout.db script
(``layout/gaucorr_core.py``, one module a leaf and one for the assembly)
from the kit's devices, which Magic's device generators supply, and
straight wires. ``make layout`` writes the GDS to build/layout. Every
leaf has its two halves mirrored about a vertical axis.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Matching
   * - gaucorr_ota
     - 98.9 x 164.2
     - input pair as A B B A A B B A between dummies, tail split in two
       halves at the row ends; Miller capacitors as 8 units a side in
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
in the second results table of the README. The models configuration
(signoff/gaucorr.toml) simulates every bench on the three extracted
leaves; the wiring between them is taken from the extraction of the
assembled core and stated in gaucorr_channel.spice. The supply rejection
of the whole extracted core, with every sample of the 20-seed run at
every corner, is the row of the gaucorr_ctia configuration.

.. figure:: img/layout_ctia.png

   Figure 3. The assembled gaucorr_ctia: CDS network at the bottom, OTA
   in the middle and CMFB on top.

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
     - shr, shs, ctia_rst and code edges after ctia_rst falls (ticks)
     - 1, 3, 8, 16, 17, 20
     - same
     - same

ota_loop, the first cut's open-loop and loop-gain bench, finds no
operating point since the compensation and CMFB changes; its figures are
void and it stands in signoff/pending.

The shortest bench of each block was run once more at the crossings of
the supply, temperature and passive ranges by ``make crossings``
(benches/crossings.toml, schematic, on the circuits of commit 632bb71).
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
     - 60.1
     - 57.2
     - 57.5
     - 59.6
     - 60.1
   * - cmfb_stb, common-mode error (mV)
     - -3.9
     - 2.3
     - -3.3
     - 7.2
     - -1.1
   * - ctia_stb, phase margin (deg)
     - 82.5
     - 70.2
     - 75.2
     - 78.2
     - 78.8
   * - psrr, rejection at the held value, nominal (dB)
     - 64.8
     - 65.1
     - 67.3
     - 74.9
     - 66.7
   * - cds_switch, reset settling (ns)
     - 642
     - 667
     - 649
     - 771
     - 701
   * - cds_switch, ramp bow (% of a cell)
     - 0.18
     - 0.024
     - 0.25
     - 0.007
     - 0.13
   * - bias_op, vcm low-pass (us)
     - 2.40
     - 1.60
     - 1.41
     - 2.72
     - 2.55
   * - bias_op, vbp copy cascode Vds (V)
     - 0.114
     - 0.357
     - 0.178
     - 0.640
     - 0.277

Every figure held but one: ota_gain reads 69.7 dB at ff, 85 C and 1.62 V
against the 70 dB of the gain budget, which is listed in
signoff/pending. At that crossing the frames bench decodes within
0.015% of full scale with 0.004% crosstalk (schematic, signoff sim on
benches/crossings.toml, same commit), so the decode rows do not feel
it.

12 Open items
=============

The real-number model and its rows, the sequencer's own bench, reset
test and OpenROAD flow, and the model and logic faults are not built
yet. Every such part, and each row that waits for it, stands in
signoff/pending with its reason, as does the one crossing that misses
the gain budget.
