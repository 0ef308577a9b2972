// Single-vector wrapper of the encoder for ngspice d_cosim.

`timescale 1ps / 1ps

module encoder_cosim (
    input  wire [16:0] din,   // {t[15:1], rst_n, clk}
    output wire [3:0]  dout
);

    encoder core (
        .clk   (din[0]),
        .rst_n (din[1]),
        .t     (din[16:2]),
        .d     (dout)
    );

endmodule
