`timescale 1ns/1ps
// y = a*b + e[0] + ... + e[NE-1], modulo 2^W, as one carry-save tree
// (csa_tree) and one fast adder: b's bits select shifted copies of a (the
// partial products). a and the addends are W-bit two's complement (sign-
// extended by the caller), b is unsigned; the sum modulo 2^W is exact in
// two's complement. Used where a product lies on a timed path (F3).
module mac_csa #(
    parameter int W  = 16,
    parameter int BW = 4,
    parameter int NE = 0
) (
    input  logic [W-1:0]  a,
    input  logic [BW-1:0] b,
    input  logic [W-1:0]  e [NE > 0 ? NE : 1],
    output logic [W-1:0]  y
);
    localparam int N = BW + NE;
    logic [W-1:0] op [N];
    logic [W-1:0] s, c;
    for (genvar i = 0; i < BW; i++) begin : g_pp
        assign op[i] = b[i] ? W'(a << i) : '0;
    end
    for (genvar j = 0; j < NE; j++) begin : g_e
        assign op[BW+j] = e[j];
    end
    csa_tree #(.N(N), .W(W)) u_t (.op(op), .s(s), .c(c));
    assign y = s + c;
endmodule
