# gaucorr

gaucorr is one row channel of an orthogonally coded infrared readout on
SKY130 (sky130A, 1.8 V devices). Sixteen photodetector columns share one
differential row bus. In each chip of a 32 us frame every code-modulator
cell steers its detector current onto the bus with the sign of its own
code, and a fully differential CTIA with correlated double sampling
integrates the sum. The sixteen currents are recovered by correlating the
sixteen CDS values of a frame with each code. The codes are Walsh codes
scrambled in sign by a bent function, so at most ten cells push one way
in any chip and the integrator needs 0.31 V a side where plain Walsh
codes would need 0.5 V.

```
 det_a/b 0..15        bus_p ─┬───────────── Cf ──────────┐
   │                         │                           │
 [cell 0..15] ═══════════════┤  ┌──────────────┐         │ ctia_p ──[shr]── vr_p (C_R)
   │  code0..15              ├──┤ OTA  (2-stage├─────────┤         ──[shs]── vs_p (C_S)
   │                         │  │  Miller, FD) │         │ ctia_n ──[shr]── vr_n (C_R)
 [inv drivers]     bus_n ────┴──┤              ├─────────┤         ──[shs]── vs_n (C_S)
   ▲                            └──────┬───────┘         │
   │                           cm_ctrl │  ┌──────┐       │
 gaucorr_sequencer (SystemVerilog)     └──┤ CMFB ├── vcm │
   clk, rst_n, run → code, ctia_rst,      └──────┘       │
   shr, shs, frame_start, chip      [reset: TG + 70 kOhm across each Cf]
                                    [bias: iref → vbn, vbp, vcm = 0.52 VDD]
```

## Results

The table below gives each row of the specification with its figure at
the three sign-off corners. Every figure comes from the schematic (no
layout is drawn yet), from the sign-off run `signoff run
signoff/gaucorr.toml -j 8` on the commit that carries this table; the
supply rejection is the worst of 20 mismatch samples at each corner and
the noise is taken at 85 C at each corner. Rows marked pending stand in
`signoff/pending` with their reason.

RESULTS_TABLE

The datasheet (`doc/datasheet.rst`) gives the design, the ports, the
timing and the figures of the design benches. `doc/design_review.rst`
holds the review findings and how each is covered, and `doc/failures/`
one note for each design failure met, with its cause and fix.

## Tools

The project needs, on the PATH: ngspice 45 with XSPICE d_cosim and
Icarus Verilog 13 (`ivlng`), the SKY130 kit under `$PDK_ROOT/sky130A`,
GNU make, Python 3 with numpy, scipy, matplotlib and pytest, and
`signoff`, the sign-off command of this machine. `signoff` judges every
row of `signoff/gaucorr.toml`, and its last line is its verdict. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is listed in
`signoff/pending`.

## Use

Two commands do all. The first runs the frames bench at tt and prints the
sixteen decoded currents beside the applied ones; the second is the test
command that CI runs (unit tests, then the whole sign-off).

    make decode
    make check

`make budget` prints the error, loop and noise budget that sets the device
sizes. Each bench has a target of its own at one corner, for example
`make frames CORNER=slow_cold` or `make cmfb_stb CORNER=fast_hot`, and
`make sweeps` runs the design benches at the three corners.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: gaucorr_cell, gaucorr_ota, gaucorr_cmfb, gaucorr_cds, gaucorr_bias, and the levels above, gaucorr_ctia and gaucorr_channel |
| rtl/ | gaucorr_sequencer, synthesisable SystemVerilog |
| benches/ | ngspice decks of the sign-off and design benches, the co-simulation wrapper and the generated detector stimulus |
| gaucorr/ | budget, codes, decoder, noise and supply-rejection measurements, stimulus and plot generators |
| tests/ | unit tests of the measurements; cases/ holds their input files, faults/ the planted fault |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, failure notes and plots |
