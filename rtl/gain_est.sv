`timescale 1ns/1ps
// TDC gain g = tau_tap / T_dco = 1 / P-bar, in UI per tap, unsigned Q0.20,
// measured from the TDC's words (design review F1, F9).
// P-bar (unsigned Q8.8 taps) comes from whole periods only (the decoder's
// per: rise to rise or fall to fall). It is seeded with the mean of the
// first NSEED periods, then smoothed:
//   P-bar += (P - P-bar) / 2^PBAR_SHIFT.
// The reciprocal 2^28 / P-bar_q8 comes from a restoring divider, STEPS
// quotient bits a clock, restarted at once. P-bar >= 2 taps (512 in Q8.8)
// makes the quotient's bits 28..20 zero, so the division starts at bit 19:
// five clocks a result with four steps a clock, so that the loop can close
// about ten reference cycles after reset (two seed periods, one division).
// g_ok rises when the first quotient from a measured P-bar is loaded; until
// then g holds G_RESET, which the phase path must not use (the loop closes
// only on g_ok). g is a register: while g_own is high its owner (the LMS)
// writes it through g_wr/g_wdata and the measurement no longer loads it.
module gain_est #(
    parameter int          PW         = 8,
    parameter int          PBAR_SHIFT = 4,
    parameter int          NSEED      = 2,           // a power of two
    parameter int          STEPS      = 4,           // divides 20
    parameter logic [19:0] G_RESET    = 20'd20972    // 1/50 UI per tap
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic [PW-1:0] per,
    input  logic          per_ok,
    input  logic          g_own,
    input  logic          g_wr,
    input  logic [19:0]   g_wdata,
    output logic [15:0]   pbar,      // Q8.8 taps
    output logic [19:0]   g,         // Q0.20 UI per tap
    output logic          g_ok       // g holds a measured value
);
    localparam int SB = $clog2(NSEED);

    logic              seeded;
    logic [SB:0]       nseed;
    logic [PW+SB-1:0]  psum;
    logic signed [17:0] diff;

    always_comb diff = $signed({2'b00, 16'(per) << 8}) - $signed({2'b00, pbar});

    // P-bar: mean of the first NSEED whole periods, then first-order smoothing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seeded <= 1'b0;
            nseed  <= '0;
            psum   <= '0;
            pbar   <= 16'((32'd1 << 28) / {12'd0, G_RESET});
        end else if (per_ok) begin
            if (!seeded) begin
                if (nseed == (SB+1)'(NSEED - 1)) begin
                    seeded <= 1'b1;
                    pbar   <= 16'((32'(psum) + 32'(per)) << (8 - SB));
                end
                nseed <= nseed + 1'b1;
                psum  <= psum + (PW+SB)'(per);
            end else begin
                pbar <= 16'($signed({2'b00, pbar}) + (diff >>> PBAR_SHIFT));
            end
        end
    end

    // restoring divider, STEPS quotient bits a clock: quo = 2^28 / den,
    // bits 19..0 (the dividend's bits below 28 are zero)
    logic        busy;
    logic [4:0]  cnt;        // quotient bits still to come
    logic [15:0] den;
    logic [15:0] rem;
    logic [19-STEPS:0] quo;  // quotient bits so far; the last STEPS come with g
    logic [15:0] rem_s [STEPS+1];
    logic [16:0] sh_s  [STEPS];
    logic [STEPS-1:0] q_s;   // this clock's quotient bits, first one high

    always_comb begin
        rem_s[0] = rem;
        for (int i = 0; i < STEPS; i++) begin
            sh_s[i]         = {rem_s[i], 1'b0};
            q_s[STEPS-1-i]  = (sh_s[i] >= {1'b0, den});
            rem_s[i+1]      = q_s[STEPS-1-i] ? 16'(sh_s[i] - {1'b0, den}) : sh_s[i][15:0];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            cnt  <= 5'd0;
            den  <= 16'd0;
            rem  <= 16'd0;
            quo  <= '0;
            g    <= G_RESET;
            g_ok <= 1'b0;
        end else begin
            if (!busy) begin
                if (seeded && pbar >= 16'd512) begin   // P-bar >= 2 taps
                    busy <= 1'b1;
                    cnt  <= 5'd20;
                    den  <= pbar;
                    rem  <= 16'd256;                   // 2^28 after bits 28..20
                    quo  <= '0;
                end
            end else begin
                rem <= rem_s[STEPS];
                quo <= {quo[19-2*STEPS:0], q_s};
                cnt <= cnt - 5'(STEPS);
                if (cnt == 5'(STEPS)) begin
                    busy <= 1'b0;
                    if (!g_own) begin
                        g    <= {quo, q_s};
                        g_ok <= 1'b1;
                    end
                end
            end
            if (g_own && g_wr) begin
                g    <= g_wdata;
                g_ok <= 1'b1;
            end
        end
    end
endmodule
