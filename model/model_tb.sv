// Testbench of the real-number model with the encoder: a coherent sine or a slow ramp, one code a sample.

`timescale 1ps / 1fs

module model_tb #(
    parameter string  PARAMS       = "model.params",
    parameter integer SEED         = 1,
    parameter string  WAVE         = "sine",   // sine or ramp
    parameter integer SAMPLES      = 128,
    parameter integer CYCLES       = 63,
    parameter real    LEVEL_DBFS   = -0.5,
    parameter real    PHASE        = 0.3,      // rad at the first counted hold edge
    parameter real    VSTART       = 0.25,     // ramp ends, V
    parameter real    VSTOP        = 0.95,
    parameter integer WARMUP       = 8,
    parameter real    PERIOD_PS    = 4000.0,
    parameter real    STEP_PS      = 2.0       // how often vin is updated
);

    localparam integer LATENCY = 2;   // encoder clocks from a sample's decision to d
    localparam real    CENTRE  = 0.6;
    localparam real    PI      = 3.14159265358979;

    logic        clk = 0;
    logic        rst_n = 0;
    real         vin = CENTRE;
    logic [15:1] t;
    logic        enc_clk;
    logic [3:0]  d;

    dauflash_model #(.PARAMS(PARAMS), .SEED(SEED)) adc (
        .clk     (clk),
        .vin     (vin),
        .t       (t),
        .enc_clk (enc_clk)
    );

    encoder encoder (
        .clk   (enc_clk),
        .rst_n (rst_n),
        .t     (t),
        .d     (d)
    );

    // CLOCK
    // Period p tracks from (p + 1) periods on, so no edge falls at time zero. High is track.
    initial begin
        #(PERIOD_PS);
        forever begin
            clk = 1;
            #(PERIOD_PS / 2);
            clk = 0;
            #(PERIOD_PS / 2);
        end
    end

    initial #(2.25 * PERIOD_PS) rst_n = 1;

    // INPUT
    // Sample k holds at (WARMUP + k + 1.5) periods.
    real first_hold = (WARMUP + 1.5) * PERIOD_PS;
    real last_hold = (WARMUP + SAMPLES + 0.5) * PERIOD_PS;

    function automatic real input_at(real now);
        real amplitude = 0.3 * 10.0 ** (LEVEL_DBFS / 20.0);
        real frequency = CYCLES / (SAMPLES * PERIOD_PS);
        if (WAVE == "sine")
            return CENTRE + amplitude * $sin(2.0 * PI * frequency * (now - first_hold) + PHASE);
        if (now <= first_hold) return VSTART;
        if (now >= last_hold) return VSTOP;
        return VSTART + (VSTOP - VSTART) * (now - first_hold) / (last_hold - first_hold);
    endfunction

    initial begin
        if (WAVE != "sine" && WAVE != "ramp") $fatal(1, "WAVE must be sine or ramp, not %s", WAVE);
        forever begin
            vin = input_at($realtime);
            #(STEP_PS);
        end
    end

    // CODES
    // Sample k is read three quarters into the period after it reaches d.
    initial begin
        for (int k = 0; k < SAMPLES; k++) begin
            #((WARMUP + k + LATENCY + 1.75) * PERIOD_PS - $realtime);
            if ($isunknown(d)) $display("sample %0d code x", k);
            else $display("sample %0d code %0d", k, d);
        end
        $finish;
    end

endmodule
