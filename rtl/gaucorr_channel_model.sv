// ------------------------------------------------------------------
// gaucorr_channel_model.sv  real-number model of the row channel
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// Voltages are differential (p minus n) in V, currents in A, charge in C.
// Detector currents are read at every phase and code edge and held between
// them, so a bench must change them only while ctia_rst is high.
module gaucorr_channel_model (
    input  logic [15:0] code,
    input  logic        ctia_rst,
    input  logic        shr,
    input  logic        shs,
    input  real         current [0:15],
    output real         vr,
    output real         vs
);

    // ------------------------------------------------------------------
    // Parameters, read from the file named by +parameters=
    // ------------------------------------------------------------------

    real gain;            // V/C, output swing per bus charge
    real curvature;       // 1/V, gain change linear in the swing
    real compression;     // 1/V^2, gain change square in the swing
    real pedestal_time;   // s, reset level as bus current times this
    real release_step;    // V, step as ctia_rst opens
    real dark_current;    // A, integrated with the bus current
    real lag_r;           // s, C_R behind the output ramp
    real lag_s;           // s, C_S behind the output ramp
    real inject_r;        // V, constant injection of shr
    real follow_r;        // injection of shr per V of swing
    real inject_s;        // V, constant injection of shs
    real follow_s;        // injection of shs per V of swing
    real memory;          // share of the previous chip's CDS value
    real noise_rms;       // V, noise of the CDS value per chip

    integer seed;
    logic   noise_on;

    task automatic load_parameters;
        string path, line, name;
        integer stream, fields, found;
        real value;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "gaucorr_channel_model: no +parameters= file");
        stream = $fopen(path, "r");
        if (stream == 0)
            $fatal(1, "gaucorr_channel_model: cannot open %s", path);
        found = 0;
        while ($fgets(line, stream)) begin
            fields = $sscanf(line, "%s %f", name, value);
            if (fields == 2 && name.substr(0, 0) != "#") begin
                found = found + 1;
                if      (name == "gain"         ) gain          = value;
                else if (name == "curvature"    ) curvature     = value;
                else if (name == "compression"  ) compression   = value;
                else if (name == "pedestal_time") pedestal_time = value;
                else if (name == "release_step" ) release_step  = value;
                else if (name == "dark_current" ) dark_current  = value;
                else if (name == "lag_r"        ) lag_r         = value;
                else if (name == "lag_s"        ) lag_s         = value;
                else if (name == "inject_r"     ) inject_r      = value;
                else if (name == "follow_r"     ) follow_r      = value;
                else if (name == "inject_s"     ) inject_s      = value;
                else if (name == "follow_s"     ) follow_s      = value;
                else if (name == "memory"       ) memory        = value;
                else if (name == "noise_rms"    ) noise_rms     = value;
                else $fatal(1, "gaucorr_channel_model: unknown parameter %s in %s", name, path);
            end
        end
        $fclose(stream);
        if (found != 14)
            $fatal(1, "gaucorr_channel_model: %0d parameters in %s, 14 needed", found, path);
    endtask

    initial begin
        load_parameters();
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "gaucorr_channel_model: no +seed=");
        noise_on = $test$plusargs("noise");
        vr = 0.0;
        vs = 0.0;
    end

    // ------------------------------------------------------------------
    // Channel equations
    // ------------------------------------------------------------------

    // coded sum of the detector currents, cell j positive where bit j is 1
    function automatic real bus_current();
        real sum;
        sum = 0.0;
        for (int j = 0; j < 16; j++)
            sum += code[j] ? current[j] : -current[j];
        return sum;
    endfunction

    // integrator output from the bus charge, with its gain change
    function automatic real swing(input real charge);
        real ideal;
        ideal = gain * charge;
        return release_step + ideal * (1.0 + curvature * ideal + compression * ideal * ideal);
    endfunction

    function automatic real slope(input real charge, input real bus);
        real ideal;
        ideal = gain * charge;
        return gain * (bus + dark_current) * (1.0 + 2.0 * curvature * ideal + 3.0 * compression * ideal * ideal);
    endfunction

    // first-order settling behind the ramp, then the gate's injection
    function automatic real held(input real level, input real rate, input real lag,
                                 input real inject, input real follow);
        return level - lag * rate + inject + follow * level;
    endfunction

    // Box-Muller on $random
    function automatic real gaussian();
        real u1, u2;
        u1 = (($random(seed) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
        u2 = ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // ------------------------------------------------------------------
    // Integration on Cf, from ctia_rst falling
    // ------------------------------------------------------------------

    real    charge = 0.0;
    real    bus = 0.0;
    realtime since = 0.0;
    logic   integrating = 1'b0;

    task automatic advance;
        if (integrating)
            charge += (bus + dark_current) * ($realtime - since) * 1.0e-9;
        since = $realtime;
        bus   = bus_current();
    endtask

    always @(code) advance();

    always @(negedge ctia_rst) begin
        advance();
        charge      = bus * pedestal_time;
        integrating = 1'b1;
    end

    always @(posedge ctia_rst) begin
        advance();
        integrating = 1'b0;
    end

    // ------------------------------------------------------------------
    // Correlated double sampling
    // ------------------------------------------------------------------

    real previous = 0.0;

    // x to 0 at time zero is no sample, so both wait for integration
    always @(negedge shr) if (integrating) begin
        advance();
        vr = held(swing(charge), slope(charge, bus), lag_r, inject_r, follow_r);
    end

    always @(negedge shs) if (integrating) begin
        real sample;
        advance();
        sample   = held(swing(charge), slope(charge, bus), lag_s, inject_s, follow_s);
        vs       = sample + memory * previous + (noise_on ? noise_rms * gaussian() : 0.0);
        previous = vs - vr;
    end

endmodule
