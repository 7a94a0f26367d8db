`timescale 1ns/1ps
// TDC gain g = tau_tap / T_dco = 1 / P-bar, in UI per tap, unsigned Q0.20.
// P-bar (unsigned Q8.8 taps) is a first-order smoothing of the decoded
// period: loaded from the first valid period, then
//   P-bar += (P - P-bar) / 2^PBAR_SHIFT.
// The reciprocal 2^28 / P-bar_q8 comes from a restoring divider, one
// quotient bit a clock (29 clocks a result), restarted at once.
// g is a register: while g_own is high its owner (the LMS, next issue)
// writes it through g_wr/g_wdata and the measurement no longer loads it.
module gain_est #(
    parameter int          PW         = 8,
    parameter int          PBAR_SHIFT = 4,
    parameter logic [19:0] G_RESET    = 20'd20972   // 1/50 tap per UI
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic [PW-1:0] per,
    input  logic          per_ok,
    input  logic          g_own,
    input  logic          g_wr,
    input  logic [19:0]   g_wdata,
    output logic [15:0]   pbar,      // Q8.8 taps
    output logic [19:0]   g          // Q0.20 UI per tap
);
    logic        seeded;
    logic signed [17:0] diff;

    // P-bar smoothing
    always_comb diff = $signed({2'b00, 16'(per) << 8}) - $signed({2'b00, pbar});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seeded <= 1'b0;
            pbar   <= 16'((32'd1 << 28) / {12'd0, G_RESET});
        end else if (per_ok) begin
            seeded <= 1'b1;
            if (!seeded) pbar <= 16'(per) << 8;
            else         pbar <= 16'($signed({2'b00, pbar}) + (diff >>> PBAR_SHIFT));
        end
    end

    // restoring divider: quo = 2^28 / den
    logic        busy;
    logic [4:0]  cnt;
    logic [15:0] den;
    logic [15:0] rem;
    logic [19:0] quo;
    logic [16:0] rem_sh;
    logic        qbit;

    always_comb begin
        rem_sh = {rem, (cnt == 5'd28)};
        qbit   = (rem_sh >= {1'b0, den});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            cnt  <= 5'd0;
            den  <= 16'd0;
            rem  <= 16'd0;
            quo  <= 20'd0;
            g    <= G_RESET;
        end else begin
            if (!busy) begin
                if (seeded && pbar >= 16'd512) begin   // P-bar >= 2 taps
                    busy <= 1'b1;
                    cnt  <= 5'd28;
                    den  <= pbar;
                    rem  <= 16'd0;
                    quo  <= 20'd0;
                end
            end else begin
                rem <= qbit ? 16'(rem_sh - {1'b0, den}) : rem_sh[15:0];
                quo <= {quo[18:0], qbit};
                cnt <= cnt - 5'd1;
                if (cnt == 5'd0) begin
                    busy <= 1'b0;
                    if (!g_own) g <= quo[19] ? 20'hFFFFF : {quo[18:0], qbit};
                end
            end
            if (g_own && g_wr) g <= g_wdata;
        end
    end
endmodule
