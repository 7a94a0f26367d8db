`timescale 1ns/1ps
// Phase error with predicted-phase cancellation (Olispan architecture, loop
// equations; design review R1, R4).
//   R[k+1]  = frac(R[k] + frac N)          20-bit accumulator on ckr
//   phi_e   = wrap(g*eps - R - 1/2 - gd*d) into [-1/2, 1/2) UI
// All terms are Q0.20 UI taken modulo 1, so the wrap is the 20-bit
// two's-complement result read as signed: phi_e is signed Q0.20 (-2^19..2^19-1).
// phi_e is combinational from the captured TDC word; R advances every ckr
// edge, so R and eps stay paired with a constant index offset. c_pred (the
// subtracted prediction, from registers only) goes to the PI's fast path.
module phase_error #(
    parameter int EW = 7
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [19:0]        nfrac,   // frac(N), Q0.20
    input  logic [EW-1:0]      eps,     // taps
    input  logic               eps_ok,
    input  logic [19:0]        g,       // Q0.20 UI per tap
    input  logic [19:0]        gd,      // Q0.20 UI per dither step
    input  logic [1:0]         d,       // dither applied at that REF
    output logic signed [19:0] phi_e,   // Q0.20 UI
    output logic               phi_ok,
    output logic [19:0]        r_acc,   // R, Q0.20 UI
    output logic [19:0]        c_pred   // R + 1/2 + gd*d mod 1, Q0.20 UI
);
    logic [19:0] ge;    // frac(g*eps)
    logic [19:0] gdd;   // frac(gd*d)

    always_comb begin
        ge     = 20'({{EW{1'b0}}, g} * {20'd0, eps});
        gdd    = 20'({2'b00, gd} * {20'd0, d});
        c_pred = r_acc + 20'h80000 + gdd;
        phi_e  = $signed(ge - c_pred);
        phi_ok = eps_ok;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) r_acc <= 20'd0;
        else        r_acc <= r_acc + nfrac;
    end
endmodule
