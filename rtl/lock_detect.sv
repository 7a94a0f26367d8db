`timescale 1ns/1ps
// Lock and loss of lock on ckr (Olispan architecture, loss of lock; design
// review R3, R7, F11). Runs while the loop is closed (run); everything
// clears when it opens.
// Phase rule: phase_ok after 16 consecutive cycles with |phi_e| < 1/16 UI
//   (sixteen cycles: about six of the loop's time constants at 3.1 MHz).
// Count rule: div edges are counted over windows of 256 ckr cycles, the
//   first starting SETTLE = 8 cycles after the loop's closing (after an
//   acquisition the divider leaves its fixed modulus 8 over the first few
//   cycles; counted from the closing itself, the first window read 260-261
//   edges and lock waited for a second window); a window is right with
//   256 +- 1 edges (the divider's reload floats against ckr, R3). An alias lock keeps phi_e small with the
//   frequency off by f_ref/3 or more: 4.3 or more edges a window.
// lock rises when the phase rule holds and the last window was right.
// Loss (while locked), any of:
//   - a window with the wrong count;
//   - |phi_e| > 1/8 UI in 8 of the last 16 cycles, a cycle with no valid
//     phi_e counting as out of the window (a stuck TDC, F11);
//   - fine within 8 LSB of a rail (ftune <= 7 or >= 248) for 64 cycles.
// loss pulses for one cycle when lock falls by one of these rules, and the
// cause is kept (cause: bit 0 count, bit 1 phase, bit 2 rail) until the next
// loss. A stopped DCO stops ckr and freezes this module: the pclk watchdog
// (olispan_ctrl) covers that case.
module lock_detect #(
    parameter int CW = 10
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic signed [19:0] phi_e,   // Q0.20 UI, one cycle late
    input  logic               phi_ok,
    input  logic [7:0]         ftune,
    input  logic [CW-1:0]      div_cnt, // div edges, binary, ckr domain
    output logic               lock,
    output logic               phase_ok,
    output logic               count_ok, // the last window's count was right
    output logic               win_done, // a window ended this cycle
    output logic               loss,
    output logic [2:0]         cause
);
    localparam logic signed [19:0] SIXTEENTH = 20'sd65536;   // 1/16 UI
    localparam logic signed [19:0] EIGHTH    = 20'sd131072;  // 1/8 UI

    logic        is_small, is_large, near_rail;
    logic [4:0]  run16;
    logic [15:0] hist;
    logic [4:0]  nbig;
    logic [7:0]  wcyc;
    logic [CW-1:0] c0, dcnt;
    logic        win_ok;
    logic [6:0]  rail_n;
    logic [3:0]  settle;             // cycles left before the first window

    always_comb begin
        is_small  = phi_ok && (phi_e < SIXTEENTH) && (phi_e > -SIXTEENTH);
        is_large  = !phi_ok || (phi_e > EIGHTH) || (phi_e < -EIGHTH);
        near_rail = (ftune <= 8'd7) || (ftune >= 8'd248);
        nbig = 5'd0;
        for (int i = 0; i < 16; i++) nbig = nbig + {4'd0, hist[i]};
        dcnt     = div_cnt - c0;
        win_ok   = (dcnt >= CW'(255)) && (dcnt <= CW'(257));
        win_done = run && (wcyc == 8'd255);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock     <= 1'b0;
            phase_ok <= 1'b0;
            count_ok <= 1'b0;
            run16    <= '0;
            hist     <= '0;
            wcyc     <= '0;
            c0       <= '0;
            rail_n   <= '0;
            settle   <= 4'd8;
            loss     <= 1'b0;
            cause    <= '0;
        end else if (!run) begin
            lock     <= 1'b0;
            phase_ok <= 1'b0;
            count_ok <= 1'b0;
            run16    <= '0;
            hist     <= '0;
            wcyc     <= '0;
            c0       <= div_cnt;
            rail_n   <= '0;
            settle   <= 4'd8;
            loss     <= 1'b0;
        end else begin
            loss <= 1'b0;
            hist <= {hist[14:0], is_large};
            // phase rule
            if (!is_small)            run16 <= '0;
            else if (run16 != 5'd16)  run16 <= run16 + 5'd1;
            phase_ok <= is_small && (run16 >= 5'd15);
            // count windows (wcyc stays 0 while settling, so no window ends)
            if (settle != 4'd0) begin
                settle <= settle - 4'd1;
                c0     <= div_cnt;
            end else begin
                wcyc <= wcyc + 8'd1;
                if (win_done) begin
                    c0       <= div_cnt;
                    count_ok <= win_ok;
                end
            end
            // rail
            rail_n <= near_rail ? ((rail_n == 7'd64) ? rail_n : rail_n + 7'd1) : 7'd0;
            if (!lock) begin
                if (is_small && run16 >= 5'd15 && count_ok && !(win_done && !win_ok))
                    lock <= 1'b1;
            end else if ((win_done && !win_ok) || nbig >= 5'd8 || rail_n >= 7'd63 && near_rail) begin
                lock  <= 1'b0;
                loss  <= 1'b1;
                cause <= {rail_n >= 7'd63 && near_rail, nbig >= 5'd8, win_done && !win_ok};
                hist  <= '0;
                run16 <= '0;
                phase_ok <= 1'b0;
            end
        end
    end
endmodule
