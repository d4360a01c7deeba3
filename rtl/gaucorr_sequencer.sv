// ------------------------------------------------------------------
// gaucorr_sequencer.sv  chip timing and Walsh code generation
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module gaucorr_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    output logic [15:0] code,
    output logic        ctia_rst,
    output logic        shr,
    output logic        shs,
    output logic        frame_start,
    output logic [3:0]  chip
);

    // ------------------------------------------------------------------
    // Chip timing, in ticks of clk
    // ------------------------------------------------------------------

    localparam logic [4:0] TICK_LAST      = 5'd31;
    localparam logic [4:0] TICK_SHR_RISE  = 5'd1;
    localparam logic [4:0] TICK_SHR_FALL  = 5'd3;
    localparam logic [4:0] TICK_SHS_RISE  = 5'd8;
    localparam logic [4:0] TICK_SHS_FALL  = 5'd16;
    localparam logic [4:0] TICK_RST_RISE  = 5'd17;
    localparam logic [4:0] TICK_CODE_LOAD = 5'd20;

    localparam logic [15:0] CODE_IDLE = 16'hFFFF;

    // A run opens with chip 15 as a lead-in, so that C_R and C_S have
    // tracked a chip of the same scene before chip 0 of the first frame.
    localparam logic [3:0]  CHIP_LEAD_IN = 4'd15;

    // Bent sign mask, f(j) = j0 j1 ^ j2 j3, set for j = 3, 7, 11, 12, 13, 14
    localparam logic [15:0] BENT_MASK = 16'h7888;

    // Bit j is 1 when parity(j & k) ^ f(j) is 0
    function automatic logic [15:0] walsh_code(input logic [3:0] index);
        logic [15:0] row;
        for (int j = 0; j < 16; j++) begin
            row[j] = ^(j[3:0] & index);
        end
        return ~(row ^ BENT_MASK);
    endfunction

    // ------------------------------------------------------------------
    // Tick counter and chip state
    // ------------------------------------------------------------------

    logic [4:0] tick;
    logic [4:0] tick_next;
    logic       active;
    logic       active_next;
    logic       armed;
    logic [3:0] chip_pending;
    logic [3:0] chip_following;

    // Every output register is loaded from the tick that starts on this edge,
    // so an output changes on the same edge as the counter reaching its tick.
    assign tick_next      = (tick == TICK_LAST) ? 5'd0 : tick + 5'd1;
    assign active_next    = (tick_next == 5'd0) ? armed : active;
    assign chip_following = active ? chip + 4'd1 : CHIP_LEAD_IN;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick         <= 5'd0;
            active       <= 1'b0;
            armed        <= 1'b0;
            chip_pending <= 4'd0;
        end else begin
            tick   <= tick_next;
            active <= active_next;
            if (tick_next == TICK_CODE_LOAD) begin
                armed        <= run;
                chip_pending <= chip_following;
            end
        end
    end

    // ------------------------------------------------------------------
    // Code and chip index
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= CODE_IDLE;
            chip        <= 4'd0;
            frame_start <= 1'b0;
        end else begin
            if (tick_next == TICK_CODE_LOAD) begin
                code <= run ? walsh_code(chip_following) : CODE_IDLE;
            end
            if (tick_next == 5'd0) begin
                chip        <= armed ? chip_pending : 4'd0;
                frame_start <= armed && (chip_pending == 4'd0);
            end
        end
    end

    // ------------------------------------------------------------------
    // Reset and sample phases
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shr <= 1'b0;
            shs <= 1'b0;
        end else begin
            shr <= active_next && (tick_next >= TICK_SHR_RISE)
                               && (tick_next <  TICK_SHR_FALL);
            shs <= active_next && (tick_next >= TICK_SHS_RISE)
                               && (tick_next <  TICK_SHS_FALL);
        end
    end

    // rst_n drops shr, shs and the code at once, but ctia_rst holds on the
    // first clock edge and rises on the second, so the reset PMOS turns on
    // at least a clock after the sample gates are off. rst_n must stay low
    // for a clock period or longer.
    logic reset_seen;

    always_ff @(posedge clk or posedge rst_n) begin
        if (rst_n) begin
            reset_seen <= 1'b0;
        end else begin
            reset_seen <= 1'b1;
        end
    end

    always_ff @(posedge clk) begin
        if (reset_seen) begin
            ctia_rst <= 1'b1;
        end else if (rst_n) begin
            ctia_rst <= !(active_next && (tick_next < TICK_RST_RISE));
        end
    end

endmodule
