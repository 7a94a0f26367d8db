`timescale 1ns/1ps
// TDC word decoder (combinational).
// q[i] = DCO level i taps before REF (true polarity, q[0] nearest REF).
// A majority of three neighbours removes single-tap bubbles first (m).
// Going from tap 0 upward goes back in time; at position i (0..N-2):
//   rising edge (forward time) : m[i] = 1, m[i+1] = 0
//   falling edge (forward time): m[i] = 0, m[i+1] = 1
// eps = position of the first rising edge: taps from REF back to the last
//       DCO rising edge (the edge lies between taps eps and eps+1, a
//       constant half-tap offset that the loop absorbs).
// per = period in taps, from whole periods only (design review F9: a
//       doubled half period carries the ring's duty error): second rising
//       edge - first, or, when the word holds no second rising edge, the
//       falling edge after the first rising edge - the falling edge before
//       it; per_ok is low when the word holds no whole period.
// Edges are found by binary trees (first2: the first two set bits of the
// rise and fall vectors, log2 depth, one 2:1 select a level; design review
// F3): eps is the first rise; per is the second rise - the first, else the
// second fall - the first when the first fall lies before the first rise
// (rises and falls alternate along m, so those two falls bracket it).
module tdc_decode #(
    parameter int TDC_N = 128,
    parameter int EW    = $clog2(TDC_N),    // eps width
    parameter int PW    = $clog2(TDC_N) + 1 // period width
) (
    input  logic [TDC_N-1:0] q,
    output logic [EW-1:0]    eps,
    output logic             eps_ok,
    output logic [PW-1:0]    per,
    output logic             per_ok
);
    localparam int M = TDC_N - 1;          // transition positions 0..N-2

    logic [TDC_N-1:0] m;
    logic [TDC_N-2:1] qn, qp, qc, mj;
    logic [M-1:0] rise, fall;
    logic [EW-1:0] r1, r2, fa, fb;
    logic r1_ok, r2_ok, fa_ok, fb_ok;

    // majority of three neighbours (ends kept)
    assign qn = q[TDC_N-1:2];              // qn[i] = q[i+1]
    assign qp = q[TDC_N-3:0];              // qp[i] = q[i-1]
    assign qc = q[TDC_N-2:1];
    assign mj = (qp & qc) | (qc & qn) | (qp & qn);
    assign m  = {q[TDC_N-1], mj, q[0]};

    assign rise = m[M-1:0] & ~m[M:1];
    assign fall = ~m[M-1:0] & m[M:1];

    first2 #(.M(M), .IW(EW)) u_rise (.v(rise), .i1(r1), .ok1(r1_ok), .i2(r2), .ok2(r2_ok));
    first2 #(.M(M), .IW(EW)) u_fall (.v(fall), .i1(fa), .ok1(fa_ok), .i2(fb), .ok2(fb_ok));

    always_comb begin
        eps    = r1;
        eps_ok = r1_ok;
        per    = '0;
        per_ok = 1'b0;
        if (r1_ok && r2_ok) begin
            per    = PW'(r2) - PW'(r1);
            per_ok = 1'b1;
        end else if (r1_ok && fa_ok && fb_ok && fa < r1) begin
            per    = PW'(fb) - PW'(fa);
            per_ok = 1'b1;
        end
    end
endmodule
