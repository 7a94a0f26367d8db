`timescale 1ns/1ps
// Phase error with predicted-phase cancellation (Olispan architecture, loop
// equations; design review R1, R4, F3, F10).
//   R[k+1] = frac(R[k] + frac N[k])               20-bit accumulator on ckr
//   c[k]   = frac(R[k] + 1/2 + gd*d[k])           the prediction, a register
//   x[k]   = g*eps[k] - c[k]                      g*eps in full (Q7.20)
//   m[k]   = floor(x[k] + 1/2)                    the wrap, in {-1, 0, 1}
//   phi_e  = x[k] - m[k]                          in [-1/2, 1/2) UI
// All terms are Q0.20 UI; phi_e is the 20-bit two's-complement result read
// as signed. c is computed a cycle ahead from the next R and the dither that
// the next REF meets (dith, applied at the next REF), so only g*eps and one
// subtraction lie between the captured word and phi_e; m and the sign of
// phi_e come from compares of g*eps with thresholds that are registers
// (c + 1/2, c - 1/2, c + m), so the PI takes eps and m and never waits for
// phi_e (F3). With g measured, g*eps < 1 + a tap (eps is the first rising
// edge, within a period), so m never needs 2.
// R is kept two cycles ahead (r_e2 = R[k+2]; r_e = R[k+1] and r_acc = R[k]
// are its delayed copies) so that c[k+1] is itself a register (c_nx), from
// which the PI's products and the thresholds are computed with no adder in
// front; the dither of REF k+2 is the dither's next value (d_nn).
// When N is whole (walk high), R is walked to 0 by at most 1/64 UI a cycle
// the shorter way round: R left at 1/2 would park lock on a DCO edge, at the
// TDC's wrap and in retime's aperture (F10).
module phase_error #(
    parameter int          EW       = 7,
    parameter logic [19:0] R1_RESET = 20'd0   // frac N at reset: R[1]
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [19:0]        nstep,   // frac N, Q0.20, for the step of r_e2
    input  logic               walk,    // N whole: walk R to 0
    input  logic [EW-1:0]      eps,     // taps
    input  logic               eps_ok,
    input  logic [19:0]        g,       // Q0.20 UI per tap
    input  logic [19:0]        gd,      // Q0.20 UI per dither step
    input  logic [1:0]         d_nn,    // dither that REF k+2 meets
    output logic signed [19:0] phi_e,   // Q0.20 UI
    output logic               phi_ok,
    output logic signed [1:0]  m,       // wrap index, -1..1
    output logic               phi_neg, // phi_e < 0
    output logic [EW+12:0]     ge_s,    // g*eps in carry-save form (ge = ge_s + ge_c),
    output logic [EW+12:0]     ge_c,    //   for a register; Q(EW).12 and a sign bit
    output logic [19:0]        r_acc,   // R[k], Q0.20 UI
    output logic [19:0]        c_pred,  // c[k], Q0.20 UI
    output logic [19:0]        c_nx     // c[k+1], a register, for the PI's products
);
    localparam logic [19:0] STEP = 20'd16384;   // 1/64 UI
    // The wrap's compares and phi_e work at Q0.12 (2.4e-4 UI, a hundredth of
    // a tap): g*eps's rows and c to 12 fraction bits, as the PI's products of c
    localparam int XW = EW + 14;                // width of the sums (two's complement), Q.12

    logic [19:0] r_e2, r_e, r_e2_next, gd3, gdsel;

    // thresholds of the wrap, registers, kept negated: g*eps >= c + 1/2
    // gives m = 1, g*eps < c - 1/2 gives m = -1; phi_e < 0 where g*eps < c + m
    logic [XW-1:0] nth [5];        // -(c+1/2), -(c-1/2), -(c+1), -c, -(c-1)
    logic [XW-1:0] gpp [EW];       // g*eps's partial products
    logic [XW-1:0] sg, cg;
    logic          lt [5];
    for (genvar i = 0; i < EW; i++) begin : g_pp
        // each shifted copy of the whole g, from its bit 8 (Q.12) up: the
        // truncation is under 2^-12 UI a row (7 rows: 0.0017 UI), where a g
        // cut to 12 bits would err by eps*2^-12 (up to 0.03 UI) and leave
        // the LMS on the nearest 12-bit g
        logic [XW+7:0] gs;
        assign gs = (XW+8)'(g) << i;
        assign gpp[i] = eps[i] ? gs[XW+7:8] : '0;
    end
    csa_tree #(.N(EW), .W(XW)) u_ge (.op(gpp), .s(sg), .c(cg));
    for (genvar t = 0; t < 5; t++) begin : g_cmp
        logic [XW-1:0] s3, c3, sum;
        assign s3  = sg ^ cg ^ nth[t];
        assign c3  = ((sg & cg) | (sg & nth[t]) | (cg & nth[t])) << 1;
        add_ks #(.W(XW)) u_add (.a(s3), .b(c3), .y(sum));
        assign lt[t] = sum[XW-1];
    end
    // phi_e = (g*eps - c) mod 1 at Q0.12: one more row (~c + 1), a 12-bit adder
    logic [11:0] ps3, pc3, nc;
    assign nc  = ~c_pred[19:8];
    assign ps3 = sg[11:0] ^ cg[11:0] ^ nc;
    assign pc3 = ((sg[11:0] & cg[11:0]) | (sg[11:0] & nc) | (cg[11:0] & nc)) << 1;

    always_comb begin
        ge_s = sg[EW+12:0];
        ge_c = cg[EW+12:0];
        if (!lt[0])     m = 2'sd1;
        else if (lt[1]) m = -2'sd1;
        else            m = 2'sd0;
        phi_neg = (m == 2'sd1) ? lt[2] : (m == -2'sd1) ? lt[4] : lt[3];
        // phi_e in full (20 bits): off the fast path, for the lock detector,
        // the LMS and the benches
        phi_e  = $signed({12'(ps3 + pc3 + 12'd1), 8'd0});
        phi_ok = eps_ok;
    end

    always_comb begin
        if (!walk)                     r_e2_next = r_e2 + nstep;
        else if (r_e2 == 20'd0)        r_e2_next = 20'd0;
        else if (!r_e2[19])            r_e2_next = (r_e2 > STEP) ? r_e2 - STEP : 20'd0;
        else                           r_e2_next = (r_e2 < 20'hFC000) ? r_e2 + STEP : 20'd0;
        case (d_nn)
            2'd1:    gdsel = gd;
            2'd2:    gdsel = gd << 1;
            2'd3:    gdsel = gd3;
            default: gdsel = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r_e2   <= R1_RESET + R1_RESET;   // R[2]
            r_e    <= R1_RESET;               // R[1]
            r_acc  <= 20'd0;                  // R[0]
            c_nx   <= R1_RESET + 20'h80000;   // c[1], d = 0
            c_pred <= 20'h80000;              // c[0]
            gd3    <= '0;
            nth[0] <= -XW'(13'h1000);
            nth[1] <= '0;
            nth[2] <= -XW'(13'h1800);
            nth[3] <= -XW'(13'h0800);
            nth[4] <= XW'(13'h0800);
        end else begin
            r_e2   <= r_e2_next;
            r_e    <= r_e2;
            r_acc  <= r_e;
            c_nx   <= r_e2 + 20'h80000 + gdsel;
            c_pred <= c_nx;
            gd3    <= 20'(gd + (gd << 1));
            nth[0] <= -(XW'(c_nx[19:8]) + XW'(13'h0800));
            nth[1] <= -(XW'(c_nx[19:8]) - XW'(13'h0800));
            nth[2] <= -(XW'(c_nx[19:8]) + XW'(13'h1000));
            nth[3] <= -XW'(c_nx[19:8]);
            nth[4] <= -(XW'(c_nx[19:8]) - XW'(13'h1000));
        end
    end
endmodule
