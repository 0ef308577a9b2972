// Thermometer to binary encoder with three-input bubble correction.

module encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:1] t,
    output logic [3:0]  d
);

    logic [15:1] t_q;      // captured comparator outputs
    logic [16:0] padded;   // t_q with t[0] = 1 and t[16] = 0
    logic [15:1] corrected;
    logic [3:0]  code;

    // INPUT REGISTER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            t_q <= '0;
        else
            t_q <= t;

    // BUBBLE CORRECTION
    assign padded = {1'b0, t_q, 1'b1};

    always_comb
        for (int k = 1; k <= 15; k++)
            corrected[k] = (padded[k-1] & padded[k]) | (padded[k] & padded[k+1])
                         | (padded[k-1] & padded[k+1]);

    // ONES COUNT
    always_comb begin
        code = '0;
        for (int k = 1; k <= 15; k++)
            code = code + 4'(corrected[k]);
    end

    // OUTPUT REGISTER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            d <= '0;
        else
            d <= code;

endmodule
