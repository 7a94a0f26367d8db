`timescale 1ns/1ps
// Proportional-integral filter and tuning word (design review R5).
//   S[k]   = S[k-1] + phi_e[k]                (signed Q11.20 UI, saturating)
//   y[k]   = alpha*phi_e[k] + rho*S[k]        alpha = 7/32, rho = 1/256
//          = (alpha + rho)*phi_e[k] + rho*S[k-1]
//   ftune  = ftune_lock - round(y * kinv)     saturating 0..255
// kinv = f_ref / Kdco-hat in LSB per UI (unsigned Q8.8). The minus sign:
// phi_e > 0 means the DCO is ahead (eps too large), so the frequency must
// fall; ftune rises with frequency. In the DCO's polarity (fine = ~ftune)
// this is fine = fine_lock + round(y*kinv), as the architecture writes it.
// Latency: ftune is registered on the ckr edge after the one that captured
// the TDC word: one reference cycle, L(z) = C(z) z^-2/(1 - z^-1).
// Timing: on the path from the TDC word only A*phi_e lies (A = kinv*57/256
// a register, phi_e cut to Q0.12); kinv*rho*S[k-1] comes from registers.
// The integrator holds while ftune sits on a rail and phi_e pushes further.
module pi_filter #(
    parameter logic [7:0]  FTUNE_RESET = 8'd128,
    parameter logic [15:0] KINV_RESET  = 16'd32000
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [19:0] phi_e,      // Q0.20 UI
    input  logic               phi_ok,
    input  logic               loop_en,
    input  logic [7:0]         ftune_lock,
    input  logic [15:0]        kinv,       // Q8.8 LSB per UI
    output logic [7:0]         ftune,
    output logic signed [31:0] integ       // S[k-1], Q11.20 UI
);
    localparam logic signed [32:0] SMAX = 33'sh0_7FFF_FFFF;
    localparam logic signed [32:0] SMIN = -33'sh0_8000_0000;
    // A = kinv*(alpha + rho) = kinv*57/256, unsigned Q10.12 LSB per UI
    localparam logic [21:0] KA_RESET = 22'(({6'd0, KINV_RESET} * 22'd57) >> 4);

    logic [21:0]        ka;
    logic signed [32:0] s_sum;
    logic signed [31:0] s_new;
    logic signed [11:0] phi12;    // phi_e, Q0.12
    logic signed [34:0] pa;       // A*phi12, Q.24 LSB
    logic signed [23:0] s16;      // rho*S[k-1], Q7.16 UI
    logic signed [40:0] pint;     // kinv*rho*S[k-1], Q.24 LSB
    logic signed [41:0] ysum;     // y*kinv, Q.24 LSB
    logic signed [17:0] corr;     // round(y*kinv), LSB
    logic signed [18:0] raw;
    logic               sat_hi, sat_lo;
    logic [7:0]         ftune_next;
    logic               hold_int;

    // registers-only part
    always_comb begin
        s16  = 24'(integ >>> 12);
        pint = 41'(s16) * $signed({1'b0, kinv});
    end

    always_comb begin
        s_sum = 33'(integ) + 33'(phi_e);
        if (s_sum > SMAX)      s_new = SMAX[31:0];
        else if (s_sum < SMIN) s_new = SMIN[31:0];
        else                   s_new = s_sum[31:0];
        phi12 = phi_e[19:8];
        pa    = 35'(phi12) * $signed({1'b0, ka});
        ysum  = 42'(pa) + 42'(pint);
        corr  = 18'((ysum + 42'sd8388608) >>> 24);
        raw   = $signed({11'd0, ftune_lock}) - 19'(corr);
        sat_hi = (raw > 19'sd255);
        sat_lo = (raw < 19'sd0);
        if (sat_hi)      ftune_next = 8'd255;
        else if (sat_lo) ftune_next = 8'd0;
        else             ftune_next = raw[7:0];
        // anti-windup: phi_e < 0 raises ftune, phi_e > 0 lowers it
        hold_int = (sat_hi && phi_e < 0) || (sat_lo && phi_e > 0);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ka    <= KA_RESET;
            integ <= 32'sd0;
            ftune <= FTUNE_RESET;
        end else begin
            ka <= 22'(({6'd0, kinv} * 22'd57) >> 4);
            if (!loop_en) begin
                integ <= 32'sd0;
                ftune <= ftune_lock;
            end else if (phi_ok) begin
                if (!hold_int) integ <= s_new;
                ftune <= ftune_next;
            end
        end
    end
endmodule
