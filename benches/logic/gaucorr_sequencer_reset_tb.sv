// ------------------------------------------------------------------
// gaucorr_sequencer_reset_tb.sv  unknown outputs after reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module gaucorr_sequencer_reset_tb;

    localparam realtime PERIOD   = 62.5;
    localparam int      SETTLE   = 4;
    localparam int      HELD     = 8;
    localparam int      RUNNING  = 4 * 32;
    localparam int      MESSAGES = 20;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        run;
    logic [15:0] code;
    logic        ctia_rst;
    logic        shr;
    logic        shs;
    logic        frame_start;
    logic [3:0]  chip;

    gaucorr_sequencer dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .run         (run),
        .code        (code),
        .ctia_rst    (ctia_rst),
        .shr         (shr),
        .shs         (shs),
        .frame_start (frame_start),
        .chip        (chip)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Unknown outputs, counted once a clock
    // ------------------------------------------------------------------

    int unknowns = 0;
    int samples  = 0;

    task automatic sample(input string phase);
        samples++;
        if ($isunknown({code, ctia_rst, shr, shs, frame_start, chip})) begin
            unknowns++;
            if (unknowns <= MESSAGES) begin
                $display("UNKNOWN at %0t, %s: code %b ctia_rst %b shr %b shs %b frame_start %b chip %b",
                         $realtime, phase, code, ctia_rst, shr, shs, frame_start, chip);
            end
        end
    endtask

    // count clocks and sample mid-cycle
    task automatic check_clocks(input int count, input string phase);
        repeat (count) begin
            @(negedge clk);
            sample(phase);
        end
    endtask

    // ------------------------------------------------------------------
    // Power-up reset, a run, then a reset in mid-chip
    // ------------------------------------------------------------------

    initial begin
        $timeformat(-9, 3, " ns", 0);
        rst_n = 1'b0;
        run   = 1'b0;

        // nothing is known until reset has been held a few clocks
        repeat (SETTLE) @(posedge clk);
        check_clocks(HELD, "reset held from power-up");

        #10.5;
        rst_n = 1'b1;
        check_clocks(16, "after release, idle");
        run = 1'b1;
        check_clocks(RUNNING, "after release, running");

        // mid-chip, during shs
        @(posedge clk);
        while (shs !== 1'b1) @(posedge clk);
        #20;
        rst_n = 1'b0;
        repeat (SETTLE) @(posedge clk);
        check_clocks(HELD, "reset held from mid-chip");
        #10.5;
        rst_n = 1'b1;
        check_clocks(RUNNING, "after the second release");

        if (samples != 2 * HELD + 16 + 2 * RUNNING) begin
            $display("gaucorr_sequencer_reset_tb: %0d samples taken, not %0d", samples,
                     2 * HELD + 16 + 2 * RUNNING);
            $fatal(1);
        end
        $display("checked: %0d clocks", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #(1.0e5);
        $display("gaucorr_sequencer_reset_tb: stopped by its time limit");
        $fatal(1);
    end

endmodule
