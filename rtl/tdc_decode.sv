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
// Priority search by log-depth prefix ORs (vector shifts), one-hot vectors
// and OR encoders; written as vector operations so that event-driven
// simulators evaluate it quickly.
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

    // prefix OR, log depth: prefix_or(v)[i] = |v[i:0]
    function automatic logic [M-1:0] prefix_or(input logic [M-1:0] v);
        logic [M-1:0] a;
        a = v;
        for (int s = 1; s < M; s = s * 2) a = a | (a << s);
        return a;
    endfunction

    // positions strictly beyond the first set bit
    function automatic logic [M-1:0] beyond(input logic [M-1:0] v);
        return prefix_or(v) << 1;
    endfunction

    // positions whose index has bit b set (encoder masks)
    function automatic logic [M-1:0] bitmask(input int b);
        logic [M-1:0] k;
        for (int i = 0; i < M; i++) k[i] = ((i >> b) & 1) == 1;
        return k;
    endfunction

    logic [TDC_N-1:0] m;
    logic [TDC_N-2:1] qn, qp, qc, mj;
    logic [M-1:0] rise, fall, past_r1, c_f1, c_r2, c_f0;
    logic [M-1:0] oh_r1, oh_f1, oh_r2, oh_f0;
    logic [EW-1:0] r1, f1, r2, f0;
    logic r1_ok, f1_ok, r2_ok, f0_ok;

    // majority of three neighbours (ends kept)
    assign qn = q[TDC_N-1:2];              // qn[i] = q[i+1]
    assign qp = q[TDC_N-3:0];              // qp[i] = q[i-1]
    assign qc = q[TDC_N-2:1];
    assign mj = (qp & qc) | (qc & qn) | (qp & qn);
    assign m  = {q[TDC_N-1], mj, q[0]};

    assign rise    = m[M-1:0] & ~m[M:1];
    assign fall    = ~m[M-1:0] & m[M:1];
    assign past_r1 = beyond(rise);
    assign oh_r1   = rise & ~past_r1;
    assign c_f1    = fall & past_r1;
    assign c_r2    = rise & past_r1;
    assign c_f0    = fall & ~past_r1;
    assign oh_f1   = c_f1 & ~beyond(c_f1);
    assign oh_r2   = c_r2 & ~beyond(c_r2);
    assign oh_f0   = c_f0 & ~beyond(c_f0);

    for (genvar b = 0; b < EW; b++) begin : g_enc
        localparam logic [M-1:0] MK = bitmask(b);
        assign r1[b] = |(oh_r1 & MK);
        assign f1[b] = |(oh_f1 & MK);
        assign r2[b] = |(oh_r2 & MK);
        assign f0[b] = |(oh_f0 & MK);
    end

    assign r1_ok = |rise;
    assign f1_ok = |c_f1;
    assign r2_ok = |c_r2;
    assign f0_ok = |c_f0;

    always_comb begin
        eps    = r1;
        eps_ok = r1_ok;
        per    = '0;
        per_ok = 1'b0;
        if (r1_ok && r2_ok) begin
            per    = PW'(r2) - PW'(r1);
            per_ok = 1'b1;
        end else if (r1_ok && f1_ok && f0_ok) begin
            per    = PW'(f1) - PW'(f0);
            per_ok = 1'b1;
        end
    end
endmodule
