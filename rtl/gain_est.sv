`timescale 1ns/1ps
// TDC gain g = tau_tap / T_dco = 1 / P-bar, in UI per tap, unsigned Q0.20,
// measured from the TDC's words (design review F1, F9). per and per_ok are
// registered on entry (a cycle later than the word; off the one-cycle path).
// P-bar (unsigned Q8.8 taps) comes from whole periods only (the decoder's
// per: rise to rise or fall to fall). It is seeded with the mean of the
// first NSEED periods, then smoothed:
//   P-bar += (P - P-bar) / 2^s,
// with s = 2 for the first four periods after the seed, 3 for the next four
// and PBAR_SHIFT from then on: P-bar leaves the seed's quantization (two
// periods, +-1 tap each) within a reading's window (acquisition restarts
// the measurement at every code change).
// The reciprocal 2^28 / P-bar_q8 comes from restoring dividers (below): the
// first from the seed in four clocks, so that the loop can close about ten
// reference cycles after reset (two seed periods, one division), then the
// running P-bar's, ten clocks each, restarted at once.
// g_ok rises one clock after the first quotient from a measured P-bar is
// loaded into g, when the PI's products of g (pi_filter) hold it too; until
// then g holds G_RESET, which the phase path must not use (the loop closes
// only on g_ok). restart (acquisition, after a code change) seeds P-bar
// again from the next NSEED periods; fresh is high once a quotient of the
// new P-bar is in g. The LMS (lms) takes g over once the loop is closed;
// this module keeps measuring.
module gain_est #(
    parameter int          PW         = 8,
    parameter int          PBAR_SHIFT = 4,
    parameter int          NSEED      = 2,           // a power of two
    parameter int          STEPS      = 4,           // divides 16 and 20
    parameter logic [19:0] G_RESET    = 20'd20972    // 1/50 UI per tap
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic [PW-1:0] per,
    input  logic          per_ok,
    input  logic          restart,
    output logic [15:0]   pbar,      // Q8.8 taps
    output logic [19:0]   g,         // Q0.20 UI per tap
    output logic          g_ok,      // g holds a measured value
    output logic          fresh,     // g is from P-bar seeded after the last restart
    output logic          g_set,     // g takes a new value at this clock's edge
    output logic [19:0]   g_val      // that value
);
    localparam int SB = $clog2(NSEED);

    logic              seeded;
    logic [SB:0]       nseed;
    logic [PW+SB-1:0]  psum;
    logic signed [17:0] diff;

    // per and per_ok registered here: they leave the one-cycle path (F3)
    logic [PW-1:0] per_r;
    logic          per_ok_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            per_r    <= '0;
            per_ok_r <= 1'b0;
        end else begin
            per_r    <= per;
            per_ok_r <= per_ok;
        end
    end

    logic        seed_now;
    logic [15:0] seed_val;
    always_comb begin
        diff     = $signed({2'b00, 16'(per_r) << 8}) - $signed({2'b00, pbar});
        seed_now = per_ok_r && !seeded && !restart && (nseed == (SB+1)'(NSEED - 1));
        seed_val = 16'((32'(psum) + 32'(per_r)) << (8 - SB));
    end

    // P-bar: mean of the first NSEED whole periods, then first-order smoothing
    logic [3:0] nsm;        // smoothing steps since the seed, up to 8
    logic signed [17:0] dstep;
    always_comb begin
        if (nsm < 4'd4)      dstep = diff >>> 2;
        else if (nsm < 4'd8) dstep = diff >>> 3;
        else                 dstep = diff >>> PBAR_SHIFT;
    end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seeded <= 1'b0;
            nseed  <= '0;
            psum   <= '0;
            nsm    <= '0;
            pbar   <= 16'((32'd1 << 28) / {12'd0, G_RESET});
        end else if (restart) begin
            seeded <= 1'b0;
            nseed  <= '0;
            psum   <= '0;
            nsm    <= '0;
        end else if (per_ok_r) begin
            if (!seeded) begin
                if (seed_now) begin
                    seeded <= 1'b1;
                    pbar   <= seed_val;
                end
                nseed <= nseed + 1'b1;
                psum  <= psum + (PW+SB)'(per_r);
            end else begin
                pbar <= 16'($signed({2'b00, pbar}) + dstep);
                if (nsm != 4'd8) nsm <= nsm + 4'd1;
            end
        end
    end

    // Two restoring dividers, quo = 2^28 / P-bar_q8 (bits 19..0; P-bar >= 2
    // taps makes bits 28..20 zero):
    //  - the seed's: P-bar = S << (8 - SB) with S = the first NSEED periods'
    //    sum (a few bits), so quo = 2^(20 + SB) / S with a narrow remainder;
    //    STEPS bits a clock; for S > 32 (periods over 16 taps: 30 at slow's
    //    33 ps taps and 1 GHz, 45 at fast's 20 ps and 1.12 GHz) quo < 2^16,
    //    so its bits 19..16 are zero and 16 steps (four clocks) give it, else
    //    20 (five): the first g comes quickly
    //  - the running P-bar's (16 bits): two bits a clock, ten clocks, as the
    //    smoothed P-bar changes; each start takes the P-bar of that moment (a
    //    reading's g, at its end, is from a P-bar of at most 20 cycles before)
    localparam int SW = PW + SB + 1;       // the seed sum and its remainder
    logic          busy_s, busy;
    logic          g_ld;        // a measured quotient is in g
    logic [4:0]    cnt_s, cnt;
    logic [SW-1:0] den_s, rem_s0;
    logic [15:0]   den, rem;
    logic [19:0]   quo_s, quo;
    logic [SW-1:0] rs [STEPS+1];
    logic [STEPS-1:0] qs;
    logic [15:0]   rm [3];
    logic [1:0]    qm;

    always_comb begin
        rs[0] = rem_s0;
        for (int i = 0; i < STEPS; i++) begin
            qs[STEPS-1-i] = ({rs[i], 1'b0} >= {1'b0, den_s});
            rs[i+1] = qs[STEPS-1-i] ? SW'({rs[i], 1'b0} - {1'b0, den_s}) : SW'({rs[i], 1'b0});
        end
        rm[0] = rem;
        for (int i = 0; i < 2; i++) begin
            qm[1-i] = ({rm[i], 1'b0} >= {1'b0, den});
            rm[i+1] = qm[1-i] ? 16'({rm[i], 1'b0} - {1'b0, den}) : rm[i] << 1;
        end
    end

    // the clock at which g takes a quotient (as the branches below)
    logic seed_go;
    always_comb begin
        seed_go = seed_now && seed_val >= 16'd512;
        g_set   = !restart && !seed_go &&
                  ((busy_s && cnt_s == 5'(STEPS)) || (!busy_s && busy && cnt == 5'd2));
        g_val   = busy_s ? 20'({quo_s, qs}) : 20'({quo, qm});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy_s <= 1'b0; cnt_s <= '0; den_s <= '0; rem_s0 <= '0; quo_s <= '0;
            busy   <= 1'b0; cnt   <= '0; den   <= '0; rem    <= '0; quo   <= '0;
            g     <= G_RESET;
            g_ld  <= 1'b0;
            g_ok  <= 1'b0;
            fresh <= 1'b0;
        end else if (restart) begin
            busy_s <= 1'b0;
            busy   <= 1'b0;
            fresh  <= 1'b0;
        end else begin
            g_ok <= g_ld;
            if (seed_go) begin
                // the seed: 2^(20+SB)/S, after the dividend's bits above 20
                busy_s <= 1'b1;
                busy   <= 1'b0;
                den_s  <= SW'(psum) + SW'(per_r);
                quo_s  <= '0;
                if (SW'(psum) + SW'(per_r) > SW'(32)) begin
                    cnt_s  <= 5'd16;
                    rem_s0 <= SW'(1 << (SB + 4));   // 2^(20+SB) >> 16 = 32 < S: the bits above 15 done
                end else begin
                    cnt_s  <= 5'd20;
                    rem_s0 <= SW'(1 << SB);
                end
            end else if (busy_s) begin
                rem_s0 <= rs[STEPS];
                quo_s  <= 20'({quo_s, qs});
                cnt_s  <= cnt_s - 5'(STEPS);
                if (cnt_s == 5'(STEPS)) begin
                    busy_s <= 1'b0;
                    g      <= 20'({quo_s, qs});
                    g_ld   <= 1'b1;
                    fresh  <= 1'b1;
                end
            end else if (!busy) begin
                if (seeded && pbar >= 16'd512) begin   // P-bar >= 2 taps
                    busy <= 1'b1;
                    cnt  <= 5'd20;
                    den  <= pbar;
                    rem  <= 16'd256;                   // 2^28 after bits 28..20
                    quo  <= '0;
                end
            end else begin
                rem <= rm[2];
                quo <= 20'({quo, qm});
                cnt <= cnt - 5'd2;
                if (cnt == 5'd2) begin
                    busy <= 1'b0;
                    g    <= 20'({quo, qm});
                    g_ld <= 1'b1;
                end
            end
        end
    end
endmodule
