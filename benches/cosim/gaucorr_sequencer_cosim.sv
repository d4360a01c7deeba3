// ------------------------------------------------------------------
// gaucorr_sequencer_cosim.sv  sequencer wrapper for ngspice d_cosim
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim takes the bits of a vector port most significant first, so the
// A-device lists read [clk rst_n run] and
// [ctia_rst shr shs frame_start chip3 .. chip0 code15 .. code0].
module gaucorr_sequencer_cosim (
    input  logic [2:0]  inputs,
    output logic [23:0] outputs
);

    logic [15:0] code;
    logic [3:0]  chip;
    logic        ctia_rst;
    logic        shr;
    logic        shs;
    logic        frame_start;

    gaucorr_sequencer sequencer (
        .clk         (inputs[2]),
        .rst_n       (inputs[1]),
        .run         (inputs[0]),
        .code        (code),
        .ctia_rst    (ctia_rst),
        .shr         (shr),
        .shs         (shs),
        .frame_start (frame_start),
        .chip        (chip)
    );

    assign outputs = {ctia_rst, shr, shs, frame_start, chip, code};

endmodule
