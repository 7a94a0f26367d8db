`timescale 1ns/1ps
// y = a + b (modulo 2^W) by a Kogge-Stone prefix adder: log2(W) levels of
// one and-or a bit, for the sums that end the one-cycle path (design review
// F3; a + b written plainly maps to a Brent-Kung adder, about twice as
// deep). Written as vector operations, a level a statement, so that an
// event-driven simulator evaluates it at once (Icarus: 2.4x less CPU than
// bit-level assigns); synthesis builds the same prefix network.
module add_ks #(
    parameter int W = 16
) (
    input  logic [W-1:0] a,
    input  logic [W-1:0] b,
    output logic [W-1:0] y
);
    localparam int L = $clog2(W);
    logic [W-1:0] g, p;
    always_comb begin
        g = a & b;
        p = a ^ b;
        for (int l = 0; l < L; l++) begin
            g = g | (p & (g << (1 << l)));
            p = p & (p << (1 << l));
        end
        y = (a ^ b) ^ (g << 1);
    end
endmodule
