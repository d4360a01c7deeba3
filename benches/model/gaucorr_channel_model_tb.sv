// ------------------------------------------------------------------
// gaucorr_channel_model_tb.sv  sequencer driving the channel model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// +currents=FILE holds one frame a line, sixteen detector currents in A;
// lines that start with # are skipped. +record=FILE gets one line a chip:
// frame, chip and the held CDS value vs - vr in V, read at tick 30.
module gaucorr_channel_model_tb;

    localparam realtime TICK = 62.5;

    // ------------------------------------------------------------------
    // Clock and logic reset, as in the frames bench
    // ------------------------------------------------------------------

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic run = 1'b1;

    always #(TICK / 2) clk = ~clk;
    initial #2011 rst_n = 1'b1;

    // ------------------------------------------------------------------
    // Sequencer and channel
    // ------------------------------------------------------------------

    logic [15:0] code;
    logic [3:0]  chip;
    logic        ctia_rst;
    logic        shr;
    logic        shs;
    logic        frame_start;
    real         current [0:15];
    real         vr;
    real         vs;

    gaucorr_sequencer sequencer (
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

    gaucorr_channel_model channel (
        .code     (code),
        .ctia_rst (ctia_rst),
        .shr      (shr),
        .shs      (shs),
        .current  (current),
        .vr       (vr),
        .vs       (vs)
    );

    // ------------------------------------------------------------------
    // Detector currents, one frame a line
    // ------------------------------------------------------------------

    integer stimulus;
    integer record;
    integer frame = 0;
    logic   last = 1'b0;

    function automatic logic next_frame();
        string line;
        real   value [0:15];
        integer fields;
        while ($fgets(line, stimulus)) begin
            if (line.len() > 1 && line.substr(0, 0) != "#") begin
                fields = $sscanf(line, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                                 value[0], value[1], value[2], value[3], value[4], value[5],
                                 value[6], value[7], value[8], value[9], value[10], value[11],
                                 value[12], value[13], value[14], value[15]);
                if (fields != 16)
                    $fatal(1, "model bench: %0d currents on a line, 16 needed: %s", fields, line);
                for (int j = 0; j < 16; j++)
                    current[j] = value[j];
                return 1'b1;
            end
        end
        return 1'b0;
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("currents=%s", path))
            $fatal(1, "model bench: no +currents= file");
        stimulus = $fopen(path, "r");
        if (stimulus == 0)
            $fatal(1, "model bench: cannot open %s", path);
        if (!$value$plusargs("record=%s", path))
            $fatal(1, "model bench: no +record= file");
        record = $fopen(path, "w");
        if (record == 0)
            $fatal(1, "model bench: cannot write %s", path);
        if (!next_frame())
            $fatal(1, "model bench: no frame in the currents file");
    end

    // ------------------------------------------------------------------
    // Reads at tick 30, next frame's currents at tick 24 of chip 15
    // ------------------------------------------------------------------

    // the run's lead-in chip comes before the first frame and is not read
    logic started = 1'b0;

    always @(posedge frame_start) started = 1'b1;

    always @(posedge ctia_rst) if (rst_n && started) begin
        #(7 * TICK);
        if (chip == 4'd15)
            last = !next_frame();
        #(6 * TICK);
        $fdisplay(record, "%0d %0d %.9e", frame, chip, vs - vr);
        if (chip == 4'd15) begin
            frame = frame + 1;
            if (last) begin
                $fclose(record);
                $finish;
            end
        end
    end

endmodule
