`timescale 1ns/1ps
// LMS tracking of the TDC step g and the dither step gd (Olispan
// architecture, loop equations; design review R4, R9; the project's second
// review, case 4).
//   g  <- g  - mu *phi_e*(r - rbar)     r = g*eps, the measured reading (UI),
//                                       rbar its running mean
//   gd <- gd + mud*phi_e*(d - 3/2)
// Signs: phi_e = g*eps - R - 1/2 - gd*d + (rest). A g too large by e adds
// e*eps = (e/g)*r to phi_e, so phi_e correlates with r - rbar and g must
// fall. REF delayed by d*tau_d adds gd_true*d to g*eps while gd*d is
// subtracted, so a gd too small leaves (gd_true - gd)*d in phi_e and gd must
// rise with phi_e*(d - 3/2): the plan's line wrote a minus there; the logic
// bench's dither case (N = 19.5, dither on) proves this sign.
// The regressors are zero-mean, so the loop's own integrator, not the LMS,
// takes up a constant phase error (R4). g updates only while R sweeps
// (sweep: frac N != 0), never at whole N, where r stands still. Both update
// only while run is high: the loop closed and its phase within the lock
// window (lock_detect's phase rule), so the pull-in transient does not
// steer them.
// Step sizes: mu = 2^-11: g's relative error decays by mu/g*var(r) ~ 1/650 a
// cycle at g = 1/38 (13 us); mud = 2^-8 (E[d(d - 3/2)] = 5/4: ~4 us).
// Each kept in Q0.28 so the steps do not truncate to zero; the products (phi
// and r - rbar taken to Q0.12) are registered and each step is taken a cycle
// after its product (the LMS is slow; nothing else waits on it).
// g is the phase path's one register for the TDC step: while the LMS is not
// active (the loop open) every measured value (g_set, from gain_est) is
// loaded into it, so no select lies between it and the products of g; load
// (the loop closing) seeds gd with 0.625 tap (refbuf's dither step is
// 0.5-0.7 tap, F14).
module lms #(
    parameter logic [19:0] G_RESET = 20'd20972
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               load,
    input  logic               active,  // the loop closed: the LMS owns g
    input  logic               g_set,   // a measured g is ready (gain_est)
    input  logic [19:0]        g_in,    // that g, Q0.20
    input  logic               run,
    input  logic               sweep,
    input  logic               en_g,
    input  logic               en_gd,
    input  logic signed [19:0] phi,     // phi_e of a cycle, Q0.20
    input  logic [20:0]        r,       // g*eps of that cycle, Q1.20
    input  logic [1:0]         d,       // dither of that cycle
    output logic [19:0]        g,       // Q0.20
    output logic [19:0]        gd       // Q0.20
);
    logic [27:0] g_acc, gd_acc;          // Q0.28
    logic [26:0] rbar;                   // Q1.26
    logic signed [21:0] rdev;            // r - rbar, Q1.20
    logic signed [26:0] pg;              // phi*rdev at Q0.12 each, Q.24
    logic signed [22:0] pd;              // phi*(2d - 3), Q.20
    logic signed [29:0] dg, dgd;         // steps, Q0.28
    logic signed [26:0] pg_r;            // the product, a cycle later
    logic signed [22:0] pd_r;
    logic               upd_g, upd_gd;   // the step of pg_r/pd_r is due

    always_comb begin
        rdev = $signed({1'b0, r}) - $signed({1'b0, rbar[26:6]});
        // to Q0.12 (2.4e-4 UI): phi's noise is ~30 of these steps
        pg   = 27'($signed(phi[19:8])) * 27'($signed(rdev[21:8]));
        pd   = 23'(phi) * 23'($signed({1'b0, d, 1'b0}) - 23'sd3);
        dg   = 30'(pg_r >>> 7);          // mu = 2^-11: Q.24 -> Q.28 is << 4
        dgd  = 30'(pd_r >>> 1);          // mud/2 = 2^-9: Q.20 -> Q.28 is << 8
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g_acc  <= {G_RESET, 8'd0};
            gd_acc <= '0;
            rbar   <= 27'h2000000;      // 1/2
            pg_r   <= '0;
            pd_r   <= '0;
            upd_g  <= 1'b0;
            upd_gd <= 1'b0;
        end else if (load) begin
            gd_acc <= 28'(({8'd0, g_acc[27:8]} * 28'd5) << 5);   // 0.625*g, Q0.28
            rbar   <= 27'h2000000;
            upd_g  <= 1'b0;
            upd_gd <= 1'b0;
        end else begin
            // products registered, the steps taken a cycle later
            pg_r   <= pg;
            pd_r   <= pd;
            upd_g  <= run && en_g && sweep;
            upd_gd <= run && en_gd;
            if (run)
                rbar <= rbar + 27'(($signed({1'b0, r, 6'd0}) - $signed({1'b0, rbar})) >>> 6);
            if (!active) begin
                if (g_set) g_acc <= {g_in, 8'd0};
            end else if (upd_g) begin
                g_acc <= 28'($signed({2'b00, g_acc}) - dg);
            end
            if (upd_gd)
                gd_acc <= 28'($signed({2'b00, gd_acc}) + dgd);
        end
    end

    assign g  = g_acc[27:8];
    assign gd = gd_acc[27:8];
endmodule
