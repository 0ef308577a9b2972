// Reset test of the encoder with the clock running and the inputs changing.

`timescale 1ps / 1ps

module encoder_reset_tb;

    localparam integer PERIOD = 4000;   // ps
    localparam integer SEED = 20261;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic [15:1] t = 'x;
    logic [3:0]  d;

    integer seed = SEED;
    integer releases = 0;
    integer unknown_outputs = 0;
    integer samples = 0;
    bit     counting = 0;   // from the first rising edge after a release to the next assertion
    bit     released = 0;
    bit     done = 0;

    always #(PERIOD / 2) clk = ~clk;

    encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .d(d));

    // INPUTS
    // A fresh thermometer word with an occasional bubble lands at a random instant in every period,
    // once the first reset has been asserted. Until then the inputs stay unknown.
    initial begin
        integer level, offset;
        logic [15:1] word;
        wait (rst_n === 1'b0);
        forever begin
            offset = $urandom(seed) % PERIOD;
            seed = seed + 1;
            #(offset);
            level = $urandom(seed) % 16;
            seed = seed + 1;
            for (int k = 1; k <= 15; k++)
                word[k] = (k <= level);
            if ($urandom(seed) % 4 == 0)
                word[1 + $urandom(seed) % 15] ^= 1'b1;
            seed = seed + 1;
            t = word;
            #(PERIOD - offset);
        end
    end

    // COUNTING
    always @(posedge clk)
        if (released)
            counting <= 1;

    // Each edge's outputs are read 1 ps after it, once that edge has set counting
    always @(negedge clk or posedge clk) begin
        #1;
        if (counting) begin
            samples++;
            for (int k = 0; k < 4; k++)
                if (d[k] !== 1'b0 && d[k] !== 1'b1)
                    unknown_outputs++;
        end
    end

    task automatic assert_reset;
        rst_n = 1'b0;
        released = 0;
        counting = 0;
    endtask

    task automatic release_reset;
        rst_n = 1'b1;
        released = 1;
        releases++;
    endtask

    // RESET SEQUENCE
    initial begin
        // Unknown reset and inputs for three periods, then reset from a quarter period
        #(3 * PERIOD + PERIOD / 4);
        assert_reset;
        #(2 * PERIOD);
        release_reset;
        #(10 * PERIOD);

        // Mid-stream, asserted just after a rising edge and released mid-period
        @(posedge clk) #10 assert_reset;
        #(PERIOD + PERIOD / 2);
        release_reset;
        #(10 * PERIOD);

        // A short pulse inside one low phase, with no clock edge during reset
        @(negedge clk) #200 assert_reset;
        #500 release_reset;
        #(10 * PERIOD);

        // Released 10 ps before a rising edge
        @(negedge clk) assert_reset;
        @(negedge clk) #(PERIOD / 2 - 10) release_reset;
        #(10 * PERIOD);

        // Released 10 ps after a rising edge, after a long reset
        @(negedge clk) assert_reset;
        repeat (6) @(posedge clk);
        #10 release_reset;
        #(10 * PERIOD);

        // Asserted and released on a falling edge
        @(negedge clk) assert_reset;
        repeat (3) @(negedge clk);
        release_reset;
        #(10 * PERIOD);

        $display("releases %0d, output samples %0d", releases, samples);
        if (samples == 0)
            $fatal(1, "encoder_reset: no output was sampled");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
