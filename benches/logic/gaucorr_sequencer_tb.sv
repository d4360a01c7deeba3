// ------------------------------------------------------------------
// gaucorr_sequencer_tb.sv  sequencer against its reference model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module gaucorr_sequencer_tb;

    localparam realtime PERIOD   = 62.5;
    localparam int      CHIPS    = 16;
    localparam int      TICKS    = 32;
    localparam int      MESSAGES = 20;

    // ------------------------------------------------------------------
    // phase table, architecture Section 4, ticks of chip k
    // ------------------------------------------------------------------

    localparam int RESET_OPENS    = 0;
    localparam int SHR_CLOSES     = 1;
    localparam int SHR_OPENS      = 3;
    localparam int SHS_CLOSES     = 8;
    localparam int SHS_OPENS      = 16;
    localparam int RESET_CLOSES   = 17;
    localparam int CODE_CHANGES   = 20;

    // ------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------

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
    // Failures
    // ------------------------------------------------------------------

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= MESSAGES) begin
            $display("FAIL at %0t: %s", $realtime, message);
        end
    endtask

    // ------------------------------------------------------------------
    // Code matrix
    // ------------------------------------------------------------------

    // M[j,k] = (-1)^popcount(j & k) * (-1)^(j0 j1 xor j2 j3)
    function automatic int matrix(input int j, input int k);
        int walsh;
        int bent;
        walsh = ($countones(j & k) % 2 == 0) ? 1 : -1;
        bent  = (((j & 1) && (j & 2)) != ((j & 4) && (j & 8))) ? -1 : 1;
        return walsh * bent;
    endfunction

    // bit j is 1 where M[j,k] = +1
    function automatic logic [15:0] code_word(input int k);
        logic [15:0] word;
        for (int j = 0; j < CHIPS; j++) begin
            word[j] = (matrix(j, k) == 1);
        end
        return word;
    endfunction

    // columns orthogonal, two words as gaucorr.codes gives them
    task automatic check_matrix;
        int sum;
        for (int k = 0; k < CHIPS; k++) begin
            for (int l = 0; l < CHIPS; l++) begin
                sum = 0;
                for (int j = 0; j < CHIPS; j++) begin
                    sum += matrix(j, k) * matrix(j, l);
                end
                if (sum != ((k == l) ? CHIPS : 0)) begin
                    fail($sformatf("model matrix columns %0d and %0d not orthogonal", k, l));
                end
            end
        end
        if (code_word(0) !== 16'h8777 || code_word(15) !== 16'hEEE1) begin
            fail("model code words of chips 0 and 15 differ from the definition");
        end
    endtask

    // ------------------------------------------------------------------
    // Reference model, advanced on every rising clock edge
    // ------------------------------------------------------------------

    int          model_tick;
    logic        model_active;
    int          model_chip;
    logic        model_armed;
    int          model_next;
    logic [15:0] model_code;
    logic        in_reset;
    int          edges_in_reset;

    task automatic model_release;
        model_tick   = 0;
        model_active = 1'b0;
        model_chip   = 0;
        model_armed  = 1'b0;
        model_next   = 0;
        model_code   = 16'hFFFF;
    endtask

    always @(posedge clk) begin
        if (in_reset) begin
            edges_in_reset++;
        end else begin
            model_tick = (model_tick + 1) % TICKS;
            if (model_tick == CODE_CHANGES) begin
                model_armed = run;
                model_next  = model_active ? (model_chip + 1) % CHIPS : CHIPS - 1;
                model_code  = run ? code_word(model_next) : 16'hFFFF;
            end
            if (model_tick == RESET_OPENS) begin
                model_active = model_armed;
                model_chip   = model_armed ? model_next : 0;
            end
        end
    end

    // ------------------------------------------------------------------
    // Outputs against the model, mid-cycle
    // ------------------------------------------------------------------

    logic        checking = 1'b0;
    logic        was_in_reset;
    logic        release_seen;
    logic [15:0] last_code;
    logic        last_ctia_rst;
    logic        last_shr;
    logic        last_shs;
    logic        last_frame_start;
    logic [3:0]  last_chip;
    int          code_checks [CHIPS];
    int          edge_checks;
    int          frames;

    task automatic check_edge(input string name, input logic level, input logic previous,
                              input int rise_tick, input int fall_tick);
        if (level !== previous) begin
            edge_checks++;
            if (level && model_tick != rise_tick) begin
                fail($sformatf("%s rose at tick %0d, not %0d", name, model_tick, rise_tick));
            end
            if (!level && model_tick != fall_tick) begin
                fail($sformatf("%s fell at tick %0d, not %0d", name, model_tick, fall_tick));
            end
        end
    endtask

    always @(negedge clk) begin
        if (checking && in_reset) begin
            if (shr !== 1'b0 || shs !== 1'b0 || code !== 16'hFFFF) begin
                fail($sformatf("shr %b shs %b code %h in reset", shr, shs, code));
            end
            if (edges_in_reset >= 2 && (ctia_rst !== 1'b1 || chip !== 4'd0 || frame_start !== 1'b0)) begin
                fail($sformatf("ctia_rst %b chip %0d frame_start %b after %0d clocks of reset",
                               ctia_rst, chip, frame_start, edges_in_reset));
            end
        end else if (checking) begin
            if (ctia_rst !== !(model_active && model_tick <= RESET_CLOSES - 1)) begin
                fail($sformatf("ctia_rst %b at tick %0d of %s chip %0d", ctia_rst, model_tick,
                               model_active ? "active" : "idle", model_chip));
            end
            if (shr !== (model_active && model_tick >= SHR_CLOSES && model_tick < SHR_OPENS)) begin
                fail($sformatf("shr %b at tick %0d", shr, model_tick));
            end
            if (shs !== (model_active && model_tick >= SHS_CLOSES && model_tick < SHS_OPENS)) begin
                fail($sformatf("shs %b at tick %0d", shs, model_tick));
            end
            if (chip !== (model_active ? model_chip[3:0] : 4'd0)) begin
                fail($sformatf("chip %0d at tick %0d, model %0d", chip, model_tick, model_chip));
            end
            if (frame_start !== (model_active && model_chip == 0)) begin
                fail($sformatf("frame_start %b at tick %0d of chip %0d", frame_start, model_tick, model_chip));
            end
            if (code !== model_code) begin
                fail($sformatf("code %h at tick %0d, model %h", code, model_tick, model_code));
            end else if (model_active && model_tick == 0) begin
                code_checks[model_chip]++;
                if (model_chip == CHIPS - 1) begin
                    frames++;
                end
            end

            // edges against the tick table, unless a reset came between
            if (!was_in_reset && !release_seen) begin
                check_edge("ctia_rst", ctia_rst, last_ctia_rst, RESET_CLOSES, RESET_OPENS);
                check_edge("shr", shr, last_shr, SHR_CLOSES, SHR_OPENS);
                check_edge("shs", shs, last_shs, SHS_CLOSES, SHS_OPENS);
                check_edge("frame_start", frame_start, last_frame_start, RESET_OPENS, RESET_OPENS);
                if (chip !== last_chip && model_tick != RESET_OPENS) begin
                    fail($sformatf("chip changed at tick %0d", model_tick));
                end
                if (code !== last_code && model_tick != CODE_CHANGES) begin
                    fail($sformatf("code changed at tick %0d", model_tick));
                end
            end
        end
        was_in_reset       = in_reset;
        release_seen     = 1'b0;
        last_code        = code;
        last_ctia_rst    = ctia_rst;
        last_shr         = shr;
        last_shs         = shs;
        last_frame_start = frame_start;
        last_chip        = chip;
    end

    // ------------------------------------------------------------------
    // Phase order and change times
    // ------------------------------------------------------------------

    // Reset and either sample phase are never on together, and each edge
    // between them keeps a clock of gap. Outputs move only on a rising
    // clock edge, and all but ctia_rst also when rst_n falls.
    realtime sample_fell    = -1.0e9;
    realtime ctia_rst_fell  = -1.0e9;
    realtime ctia_rst_rose  = -1.0e9;
    realtime code_changed   = -1.0e9;
    realtime reset_entered  = -1.0e9;
    int      order_checks   = 0;

    function automatic logic on_clock_edge;
        realtime phase;
        phase = $realtime - PERIOD / 2;
        return phase >= 0 && (phase - PERIOD * $floor(phase / PERIOD)) < 0.001;
    endfunction

    task automatic gap_after(input string what, input realtime since);
        order_checks++;
        if ($realtime - since < PERIOD - 0.001) begin
            fail($sformatf("%s %0.3f ns after the other phase, under a clock", what, $realtime - since));
        end
    endtask

    always @(posedge ctia_rst) if (checking) begin
        if (shr !== 1'b0 || shs !== 1'b0) fail("ctia_rst rose with a sample phase on");
        gap_after("ctia_rst rose", sample_fell);
        ctia_rst_rose = $realtime;
    end

    always @(negedge ctia_rst) if (checking) begin
        if (shr !== 1'b0 || shs !== 1'b0) fail("ctia_rst fell with a sample phase on");
        gap_after("ctia_rst fell", code_changed);
        ctia_rst_fell = $realtime;
    end

    always @(posedge shr or posedge shs) if (checking) begin
        if (ctia_rst !== 1'b0) fail("a sample phase closed with ctia_rst on");
        if (shr === 1'b1 && shs === 1'b1) fail("shr and shs on together");
        gap_after("sample phase rose", ctia_rst_fell);
        gap_after("sample phase rose", sample_fell);
    end

    always @(negedge shr or negedge shs) if (checking) begin
        sample_fell = $realtime;
    end

    // Every frame opens after a chip whose C_S has tracked: more than a
    // chip of ctia_rst high is idle, and the next frame_start needs an
    // shs pulse since then.
    int reset_clocks   = 0;
    int tracked_chips  = 0;
    int lead_in_checks = 0;

    always @(posedge clk) if (checking) begin
        reset_clocks = ctia_rst ? reset_clocks + 1 : 0;
        if (reset_clocks > TICKS) tracked_chips = 0;
    end

    always @(posedge shs) if (checking) tracked_chips++;

    always @(posedge frame_start) if (checking) begin
        if (tracked_chips == 0) fail("frame started without a tracked chip before it");
        if (tracked_chips == 1) lead_in_checks++;
    end

    always @(code) if (checking) begin
        if ($realtime != reset_entered) begin
            if (ctia_rst !== 1'b1 || shr !== 1'b0 || shs !== 1'b0) fail("code changed outside reset");
            gap_after("code changed", ctia_rst_rose);
        end
        code_changed = $realtime;
    end

    always @(code or shr or shs or chip or frame_start) begin
        if (checking && !on_clock_edge() && $realtime != reset_entered) begin
            fail("an output moved off the clock edge and off the reset entry");
        end
    end

    always @(ctia_rst) if (checking && !on_clock_edge()) begin
        fail("ctia_rst moved off the clock edge");
    end

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------

    int seed = 1597;
    int reset_ticks [15] = '{0, 1, 2, 3, 5, 8, 9, 12, 15, 16, 17, 19, 20, 21, 31};
    int reset_checks = 0;
    int run_changes  = 0;

    function automatic int random_range(input int low, input int high);
        int value;
        value = $random(seed);
        if (value < 0) value = -value;
        return low + value % (high - low + 1);
    endfunction

    // Inputs move between clock edges, away from both clock edges.
    task automatic wait_after_edge(input realtime delay);
        @(posedge clk);
        #(delay);
    endtask

    task automatic set_run(input logic value);
        if (run !== value) run_changes++;
        run = value;
    endtask

    task automatic enter_reset;
        reset_entered  = $realtime;
        edges_in_reset = 0;
        in_reset       = 1'b1;
        rst_n          = 1'b0;
        #0.1;
        if (checking && (shr !== 1'b0 || shs !== 1'b0 || code !== 16'hFFFF)) begin
            fail("shr, shs or code not dropped at once on reset entry");
        end
    endtask

    task automatic leave_reset;
        model_release();
        in_reset     = 1'b0;
        release_seen = 1'b1;
        rst_n        = 1'b1;
    endtask

    // wait for an active chip at a given tick, in the middle of the clock
    task automatic wait_for_tick(input int tick);
        int guard;
        guard = 0;
        do begin
            @(posedge clk);
            #1;
            guard++;
        end while (!(model_active && model_tick == tick) && guard < 4 * CHIPS * TICKS);
        if (guard >= 4 * CHIPS * TICKS) fail($sformatf("no active chip reached tick %0d", tick));
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        in_reset = 1'b1;
        edges_in_reset = 0;
        rst_n = 1'b0;
        run   = 1'b0;
        model_release();
        check_matrix();
        for (int k = 0; k < CHIPS; k++) code_checks[k] = 0;
        frames = 0;
        edge_checks = 0;

        // power-up reset, released mid-cycle with the clock running
        repeat (4) @(posedge clk);
        #5;
        checking = 1'b1;
        repeat (3) @(posedge clk);
        #10.5;
        leave_reset();

        // three frames of continuous running, started off a chip boundary
        repeat (45) @(posedge clk);
        #20;
        set_run(1'b1);
        repeat (3 * CHIPS * TICKS + 3 * TICKS) @(posedge clk);

        // run dropped and raised just before and after the tick 20 sample
        for (int trial = 0; trial < 4; trial++) begin
            wait_for_tick(trial[0] ? CODE_CHANGES : CODE_CHANGES - 1);
            #20;
            set_run(1'b0);
            repeat (TICKS * 2 + random_range(0, 40)) @(posedge clk);
            wait_after_edge(random_range(1, 60));
            set_run(1'b1);
            repeat (TICKS * 3) @(posedge clk);
        end

        // run toggled at random ticks
        for (int change = 0; change < 120; change++) begin
            repeat (random_range(1, (change % 4 == 0) ? 16 * TICKS : 3 * TICKS)) @(posedge clk);
            #(random_range(1, 60));
            set_run(!run);
        end
        set_run(1'b1);
        repeat (2 * CHIPS * TICKS) @(posedge clk);

        // rst_n asserted at each listed tick of an active chip, early and
        // late in the clock period
        foreach (reset_ticks[index]) begin
            for (int late = 0; late < 2; late++) begin
                wait_for_tick(reset_ticks[index]);
                if (late) #60;
                if (!(model_active && model_tick == reset_ticks[index])) begin
                    fail("reset test lost its tick");
                end
                enter_reset();
                reset_checks++;
                repeat (random_range(2, 40)) @(posedge clk);
                #(random_range(1, 60));
                leave_reset();
                if (random_range(0, 3) == 0) begin
                    set_run(1'b0);
                    repeat (random_range(1, 2 * TICKS)) @(posedge clk);
                    #(random_range(1, 60));
                    set_run(1'b1);
                end
            end
        end

        // reset while idle, then a last frame
        set_run(1'b0);
        repeat (3 * TICKS) @(posedge clk);
        #30;
        enter_reset();
        repeat (5) @(posedge clk);
        #40;
        leave_reset();
        #10;
        set_run(1'b1);
        repeat (2 * CHIPS * TICKS) @(posedge clk);

        // coverage of what the bench claims to check
        for (int k = 0; k < CHIPS; k++) begin
            if (code_checks[k] < 4) fail($sformatf("chip %0d checked only %0d times", k, code_checks[k]));
        end
        if (frames < 6) fail($sformatf("only %0d whole frames", frames));
        if (reset_checks != 2 * $size(reset_ticks)) fail("not every mid-chip reset ran");
        if (lead_in_checks < 10) fail($sformatf("only %0d frames started from idle", lead_in_checks));

        $display("checked: %0d frames, %0d chips of code 0, %0d edges, %0d phase gaps, %0d resets, %0d run changes, %0d lead-in chips",
                 frames, code_checks[0], edge_checks, order_checks, reset_checks, run_changes, lead_in_checks);
        $display("bench_failures = %0d", failures);
        $finish;
    end

    // a stuck bench gives no figure
    initial begin
        #(4.0e6);
        $display("gaucorr_sequencer_tb: stopped by its time limit");
        $fatal(1);
    end

endmodule
