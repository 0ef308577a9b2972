// Self-checking encoder testbench, driven directly and behind the real-number model.

`timescale 1ps / 1ps

// Icarus 13 cannot pass a parameter on to a string-typed parameter of an instance ("Unable to
// bind variable"), so the model's parameter file comes in as a macro that expands to a literal.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tests/cases/model_typical.params"
`endif

module encoder_tb;

    parameter RECORD = "encoder_tb_record.txt";
    parameter integer SAMPLES      = 128;
    parameter integer CYCLES       = 63;

    localparam integer PERIOD = 4000;   // ps, 250 MS/s
    localparam integer GROUPS = 7;
    localparam integer CLEAN = 0, SINGLE = 1, DOUBLE = 2, PAIR = 3, RESET = 4, LATENCY = 5, MODEL = 6;

    string  group_name [GROUPS];
    integer checked    [GROUPS];
    integer failed     [GROUPS];

    initial begin
        group_name[CLEAN]   = "clean";
        group_name[SINGLE]  = "single";
        group_name[DOUBLE]  = "double";
        group_name[PAIR]    = "pair";
        group_name[RESET]   = "reset";
        group_name[LATENCY] = "latency";
        group_name[MODEL]   = "model";
        for (int g = 0; g < GROUPS; g++) begin
            checked[g] = 0;
            failed[g] = 0;
        end
    end

    // DIRECT ENCODER
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:1] t = '0;
    logic [3:0]  d;

    always #(PERIOD / 2) clk = ~clk;

    encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .d(d));

    // MODEL AND ITS ENCODER
    logic        model_clk = 1'b0;
    logic        model_rst_n = 1'b0;
    real         vin = 0.6;
    logic [15:1] model_t;
    logic        enc_clk;
    logic [3:0]  model_d;

    dauflash_model #(.PARAMS(`MODEL_PARAMS), .SEED(1)) model (
        .clk(model_clk), .vin(vin), .t(model_t), .enc_clk(enc_clk));

    encoder model_encoder (.clk(enc_clk), .rst_n(model_rst_n), .t(model_t), .d(model_d));

    // REFERENCES
    // The bench builds every word from a clean word of n ones and a list of flipped bits, so the
    // expected code follows from where the flips lie, not from a model of the correction logic.
    function automatic logic [15:1] clean_word(input integer n);
        logic [15:1] word;
        for (int k = 1; k <= 15; k++)
            word[k] = (k <= n);
        return word;
    endfunction

    // A flip within two bits of the edge between bit n and bit n + 1 leaves a word that three
    // inputs cannot tell from the neighbouring clean word with its own bubble, so it reads one
    // code towards the flip. A flip further away is removed.
    function automatic integer single_code(input integer n, input integer k);
        if (k == n || k == n - 1)
            return n - 1;
        if (k == n + 1 || k == n + 2)
            return n + 1;
        return n;
    endfunction

    function automatic bit away_from_edge(input integer n, input integer k);
        return k <= n - 2 || k >= n + 3;
    endfunction

    // Two flips away from the edge and at least three bits apart are both removed. Two bits
    // apart, the bit between them is lost as well, and an adjacent pair is beyond three-input
    // majority, so the code moves by the pair.
    function automatic integer double_code(input integer n, input integer low, input integer high);
        integer direction;
        direction = (low > n) ? 1 : -1;
        case (high - low)
            1:       return n + 2 * direction;
            2:       return n + direction;
            default: return n;
        endcase
    endfunction

    // For arbitrary words from the model: a bit counts when at least two of itself and its
    // neighbours are set, with t[0] = 1 and t[16] = 0.
    function automatic integer majority_code(input logic [15:1] word);
        integer total, votes;
        total = 0;
        for (int k = 1; k <= 15; k++) begin
            votes = ((k == 1) ? 1 : word[k-1]) + word[k] + ((k == 15) ? 0 : word[k+1]);
            if (votes >= 2)
                total++;
        end
        return total;
    endfunction

    // STREAM CHECKING
    // A word is applied at the falling edge before the rising edge that captures it, and its
    // code is compared at the falling edge two rising edges later.
    integer expected_code [$];
    integer expected_group [$];
    string  expected_text [$];

    task automatic check(input integer group, input integer code, input string text);
        checked[group]++;
        if (d !== 4'(code) || $isunknown(d)) begin
            failed[group]++;
            if (failed[group] <= 5)
                $display("FAIL %s: %s, expected %0d, got %b", group_name[group], text, code, d);
        end
    endtask

    task automatic apply(input logic [15:1] word, input integer group, input integer code,
                         input string text);
        integer due_group;
        @(negedge clk);
        if (expected_code.size() == 2) begin
            due_group = expected_group.pop_front();
            if (due_group >= 0)
                check(due_group, expected_code.pop_front(), expected_text.pop_front());
            else begin
                void'(expected_code.pop_front());
                void'(expected_text.pop_front());
            end
        end
        t = word;
        expected_code.push_back(code);
        expected_group.push_back(group);
        expected_text.push_back(text);
    endtask

    // Two idle cycles with the last word held bring every expected code to its check
    task automatic drain;
        repeat (2)
            apply(t, -1, 0, "idle");
    endtask

    // DIRECT GROUPS
    task automatic run_direct;
        logic [15:1] word;

        // Reset release
        rst_n = 1'b0;
        t = clean_word(15);
        repeat (2) @(negedge clk);
        checked[RESET]++;
        if (d !== 4'd0) begin
            failed[RESET]++;
            $display("FAIL reset: d = %b while reset is asserted", d);
        end
        rst_n = 1'b1;

        // Clean words, up and down
        for (int n = 0; n <= 15; n++)
            apply(clean_word(n), CLEAN, n, $sformatf("clean %0d", n));
        for (int n = 15; n >= 0; n--)
            apply(clean_word(n), CLEAN, n, $sformatf("clean %0d", n));

        // Single bubbles
        for (int n = 0; n <= 15; n++)
            for (int k = 1; k <= 15; k++) begin
                word = clean_word(n);
                word[k] = ~word[k];
                apply(word, SINGLE, single_code(n, k), $sformatf("clean %0d, bit %0d flipped", n, k));
            end

        // Double bubbles away from the edge: correctable ones at least three bits apart, and
        // pairs one or two bits apart
        for (int n = 0; n <= 15; n++)
            for (int low = 1; low <= 14; low++)
                for (int high = low + 1; high <= 15; high++)
                    if (away_from_edge(n, low) && away_from_edge(n, high)) begin
                        word = clean_word(n);
                        word[low] = ~word[low];
                        word[high] = ~word[high];
                        apply(word, (high - low >= 3) ? DOUBLE : PAIR, double_code(n, low, high),
                              $sformatf("clean %0d, bits %0d and %0d flipped", n, low, high));
                    end
        drain;

        // Latency: full and empty words in turn, so a code one cycle early or late fails
        for (int cycle = 0; cycle < 8; cycle++) begin
            word = clean_word((cycle % 2) ? 0 : 15);
            apply(word, LATENCY, (cycle % 2) ? 0 : 15, $sformatf("alternating word %0d", cycle));
        end
        drain;

        // Reset mid-stream, asserted between clock edges
        apply(clean_word(12), LATENCY, 12, "word before reset");
        drain;
        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        checked[RESET]++;
        if (d !== 4'd0) begin
            failed[RESET]++;
            $display("FAIL reset: d = %b right after an asynchronous reset", d);
        end
        @(negedge clk);
        rst_n = 1'b1;

        // After release, the first edge must show the cleared input register, not word 12
        t = clean_word(9);
        @(negedge clk);
        checked[RESET]++;
        if (d !== 4'd0) begin
            failed[RESET]++;
            $display("FAIL reset: d = %b one edge after release, the input register was not cleared", d);
        end
        @(negedge clk);
        checked[LATENCY]++;
        if (d !== 4'd9) begin
            failed[LATENCY]++;
            $display("FAIL latency: d = %b two edges after release, expected 9", d);
        end
    endtask

    // MODEL GROUP
    // A -0.5 dBFS coherent tone drives the model. Each word that the model's encoder captures is
    // compared, two encoder clocks later, with the majority reference, and the codes are recorded.
    real    amplitude = 0.3 * 10.0 ** (-0.5 / 20.0);
    real    frequency = real'(CYCLES) / real'(SAMPLES) / (PERIOD * 1e-12);
    integer warmup = 4;
    integer record_file;
    integer sample = 0;
    bit     model_done = 0;
    logic [15:1] captured [2];

    always #(PERIOD / 2) model_clk = ~model_clk;

    always #10 vin = 0.6 + amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-12);

    initial begin
        repeat (2) @(posedge model_clk);
        #(PERIOD / 4) model_rst_n = 1'b1;
    end

    integer model_edges = 0;   // encoder clock edges since release
    bit     seen [16];

    always @(posedge enc_clk) begin
        captured[1] <= captured[0];
        captured[0] <= model_t;
        if (model_rst_n)
            model_edges <= model_edges + 1;
    end

    initial begin
        record_file = $fopen(RECORD, "w");
        if (record_file == 0)
            $fatal(1, "encoder_tb: cannot open %s", RECORD);
        forever begin
            @(negedge enc_clk);
            // The first edge after release fills the input register only
            if (model_edges < 2)
                continue;
            checked[MODEL]++;
            if (model_d !== 4'(majority_code(captured[1])) || $isunknown(model_d)) begin
                failed[MODEL]++;
                if (failed[MODEL] <= 5)
                    $display("FAIL model: word %b, expected %0d, got %b", captured[1],
                             majority_code(captured[1]), model_d);
            end
            if (model_edges - 2 >= warmup && sample < SAMPLES) begin
                $fdisplay(record_file, "%0d", model_d);
                if (!$isunknown(model_d))
                    seen[model_d] = 1;
                sample++;
            end
            if (sample == SAMPLES) begin
                model_done = 1;
                break;
            end
        end
        $fclose(record_file);
    end

    function automatic integer distinct_codes;
        integer total;
        total = 0;
        for (int code = 0; code < 16; code++)
            if (seen[code])
                total++;
        return total;
    endfunction

    // SUMMARY
    initial begin
        integer total;
        run_direct;
        wait (model_done);
        total = 0;
        foreach (group_name[g]) begin
            $display("group %-8s checked %4d failed %0d", group_name[g], checked[g], failed[g]);
            total += failed[g];
            if (checked[g] == 0) begin
                $display("FAIL %s: nothing was checked", group_name[g]);
                total++;
            end
        end
        $display("model record: %0d codes in %s, %0d distinct", sample, RECORD, distinct_codes());
        $display("failures = %0d", total);
        $finish;
    end

    initial begin
        #(PERIOD * 4000);
        $fatal(1, "encoder_tb: the bench did not finish in 4000 periods");
    end

endmodule
