`timescale 1ns/1ps
// Proportional-integral filter and tuning word (design review R5, F3).
//   S[k]   = S[k-1] + phi_e[k]
//   y[k]   = alpha*phi_e[k] + rho*S[k] = (alpha + rho)*phi_e[k] + rho*S[k-1]
//   ftune  = ftune_lock - round(y * kinv)          saturating 0..255
// alpha = 7/32, rho = 1/256, kinv = f_ref/Kdco-hat in LSB per UI (Q8.8).
// In the DCO's polarity (fine = ~ftune) this is fine = fine_lock +
// round(y*kinv), as the architecture writes it; phi_e > 0 (DCO ahead)
// lowers ftune, so the frequency falls.
// One reference cycle of latency: ftune is registered on the ckr edge after
// the one that captured the TDC word, L(z) = C(z) z^-2/(1 - z^-1).
// Timing (F3): with phi_e = g*eps - c - m (phase_error), kinv*(alpha+rho)*
// phi_e = Bp*eps - Ap*c - m*Ap, where Bp = kinv*(alpha+rho)*g and Ap =
// kinv*(alpha+rho) are registers and Ap*c is computed a cycle ahead from c's
// next value. The integral term is kept in the output's units, I = kinv*rho*
// S[k-1], and steps by Bi*eps - Ai*c - m*Ai (Bi = Bp/57, Ai = Ap/57).
// So, in Q.24 of an LSB, with P[m] and Q[m] registers for m = -1, 0, 1:
//   ftune(m) = (P[m] - Bp*eps - I) >> 24,  P[m] = ftune_lock*2^24 + 2^23 +
//              Ap*c + m*Ap                 (the 2^23 rounds)
//   I(m)     = I + Bi*eps + Q[m],          Q[m] = -Ai*c - m*Ai
// Each is one carry-save tree over eps's partial products and registers
// (csa_tree, mac_csa) for the three m at once; m (from phase_error's
// compares) selects at the end. ftune's sum is added on its bits from 2^-8
// LSB up (the operands' lower bits dropped: the word lies within 0.05 LSB,
// a fixed offset that the integral takes up). I(m) is not added up in the
// word's cycle: its step (Bi*eps + Q[m], in carry-save form, or zero while
// the integral holds) is registered as its three candidates, one a value of
// m, with one-hot selects, and added to I in the next cycle; P[m] is
// computed with I's next value subtracted (I and the selected step, three
// more rows of its product), so that cycle's ftune sum takes only the
// pending step as rows. The new word's path: decode -> the trees -> one
// 21-bit adder -> saturate -> select (F3). The registers' own products
// (kinv*57*g, kinv*g with g's 16 bits, kinv*57*c, kinv*c) are carry-save
// trees too, from registers only; c is taken to Q0.12 for Ap*c (2.4e-4 UI:
// 0.007 LSB through Ap) and Q0.10 for Ai*c (0.0005 LSB through Ai).
// The integral holds while ftune sat on a rail in the cycle before and
// phi_e pushes further (the saturation flags are registered).
module pi_filter #(
    parameter int          EW          = 7,
    parameter logic [7:0]  FTUNE_RESET = 8'd128
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [EW-1:0]     eps,
    input  logic              eps_ok,
    input  logic signed [1:0] m,          // wrap index (phase_error)
    input  logic              phi_neg,    // phi_e < 0
    input  logic              loop_en,
    input  logic [7:0]        ftune_lock,
    input  logic [15:0]       kinv,       // Q8.8 LSB per UI
    input  logic [19:0]       g,          // Q0.20 UI per tap
    input  logic [19:0]       c_next,     // c[k+1], a register, Q0.20
    output logic [7:0]        ftune,
    output logic signed [36:0] integ,     // I = kinv*rho*S, Q12.24 LSB (see below)
    output logic              sat_hi,
    output logic              sat_lo
);
    localparam int T  = 37;               // Q12.24 LSB: every sum here lies within +-2^12
    localparam int U  = T + 4;            // the products of c, Q.28
    localparam int LO = 16;               // ftune's sum from bit 16 (2^-8 LSB) up
    localparam int TW = T - LO;

    // ---- registers computed a cycle or more ahead (from registers only) ----
    logic [21:0]  k57;                    // kinv*57, Q8.8
    logic [41:0]  nk57;                   // -kinv*57, two's complement
    logic [U-1:0] nkv;                    // -kinv
    logic [15:0]  g16;                    // g below 1/16 UI a tap (periods over 16 taps)
    logic [T-1:0] nbp;                    // -Bp = -(kinv*57/256*g), Q.24 LSB per tap
    logic [T-1:0] bi;                     // Bi = kinv/256*g
    logic [U-1:0] q4p [3];                // (ftune_lock*2^24 + 2^23 + m*Ap)*16
    logic [U-1:0] q4i [3];                // -m*Ai*16
    logic [T-1:0] pp [3];                 // P[m], index m + 1
    logic [T-1:0] qq [3];                 // Q[m]
    logic [T-1:0] ap, ai;

    logic [41:0] kg57_y, kg_y;
    logic [U-1:0] pc_y [3], qc_y [3];
    logic [41:0] eg57 [1], eg [1];
    assign eg57[0] = '0;
    assign eg[0]   = '0;
    // kinv*57*g and kinv*g, Q8.28
    // g has 16 bits here: a tracked period is 40 taps or more at every corner
    assign g16 = (g[19:16] != 4'd0) ? 16'hFFFF : g[15:0];
    mac_csa #(.W(42), .BW(16), .NE(0)) u_kg57 (.a(nk57), .b(g16), .e(eg57), .y(kg57_y));
    mac_csa #(.W(42), .BW(16), .NE(0)) u_kg   (.a(42'(kinv)), .b(g16), .e(eg), .y(kg_y));
    // P[m] and Q[m] with c (Q0.12): kinv*57*c12 is Q.28 after the Q8.8 scale
    // P[m] - I: the integral's value at the next cycle (integ_nx, as integ,
    // us and uc before their sum, whatever the step) is three more rows of
    // P's product, so the word's cycle sums I only as its pending step (I's
    // clamp at +-512 LSB is not in these rows: with the hold below, I stays
    // within the fine range's half, and the clamp only guards the width)
    logic [T-1:0] ix [3];
    for (genvar j = 0; j < 3; j++) begin : g_c
        logic [U-1:0] ep [4], eq [1];
        assign ep[0] = q4p[j];
        assign ep[1] = ~(U'($signed(ix[0])) << 4);   // -(x << 4) - 1, three times:
        assign ep[2] = ~(U'($signed(ix[1])) << 4);   //   the 3 is in q4p
        assign ep[3] = ~(U'($signed(ix[2])) << 4);
        assign eq[0] = q4i[j];
        mac_csa #(.W(U), .BW(12), .NE(4)) u_pc (.a(U'(k57)), .b(c_next[19:8]), .e(ep), .y(pc_y[j]));
        // Ai*c with c to Q0.10 (1e-3 UI through Ai ~ 0.5 LSB/UI: 0.0005 LSB)
        mac_csa #(.W(U), .BW(10), .NE(1)) u_qc (.a(nkv << 2), .b(c_next[19:10]), .e(eq), .y(qc_y[j]));
    end

    logic signed [U-1:0] flu, apu, aiu;
    always_comb begin
        ap  = T'({kinv, 8'd0}) * T'(57);  // Ap = kinv*57/256, Q.24 LSB per UI
        ai  = T'({kinv, 8'd0});           // Ai = kinv/256
        apu = $signed(U'(ap));
        aiu = $signed(U'(ai));
        flu = $signed(U'({ftune_lock, 24'd0})) + $signed(U'(1) << 23);
    end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k57 <= '0; nk57 <= '0; nkv <= '0; nbp <= '0; bi <= '0;
            for (int j = 0; j < 3; j++) begin
                pp[j] <= '0; qq[j] <= '0; q4p[j] <= '0; q4i[j] <= '0;
            end
        end else begin
            k57  <= 22'({6'd0, kinv} * 22'd57);
            nk57 <= -42'({6'd0, kinv} * 22'd57);
            nkv  <= -U'(kinv);
            nbp  <= T'($signed(kg57_y) >>> 12);      // -kinv*57*g >> 12
            bi  <= T'(kg_y[35:12]);
            q4p[0] <= ((flu - apu) <<< 4) + 3;   q4i[0] <= aiu <<< 4;     // m = -1
            q4p[1] <= (flu <<< 4) + 3;           q4i[1] <= '0;            // m =  0
            q4p[2] <= ((flu + apu) <<< 4) + 3;   q4i[2] <= -(aiu <<< 4);  // m =  1
            for (int j = 0; j < 3; j++) begin
                pp[j] <= T'($signed(pc_y[j]) >>> 4);
                qq[j] <= T'($signed(qc_y[j]) >>> 4);
            end
        end
    end

    // ---- the integral: I (a register) and the pending step (us, uc) ----
    // I[k-1] = integ + us + uc; at each closed cycle integ takes that sum
    // (clamped to +-512 LSB) and (us, uc) the new step. The step is kept as
    // its three candidates (one an m) with m and the hold flag, registered
    // as they come from the word, and selected from registers:
    // The select is one-hot (m = j - 1 and no hold), in two registers a
    // candidate, one of them kept inverted, so that each drives half the
    // step's bits (a register's output is a net no synthesis step buffers).
    logic [T-1:0] usr [3], ucr [3];
    logic [2:0]   sel_s, sel_cn;       // sel_cn = ~sel_s, a second copy
    logic [T-1:0] us, uc;
    always_comb begin
        us = '0;
        uc = '0;
        for (int j = 0; j < 3; j++) begin
            us = us | (usr[j] & {T{sel_s[j]}});
            uc = uc | (ucr[j] & {T{~sel_cn[j]}});
        end
    end

    // P[m] less the pending step, from registers, while the word is decoded
    logic [T-1:0] ppx [3];
    for (genvar j = 0; j < 3; j++) begin : g_px
        logic [T-1:0] s3, c3, nu, nc;
        assign nu = ~us;
        assign nc = ~uc;
        assign s3 = pp[j] ^ nu ^ nc;
        assign c3 = ((pp[j] & nu) | (pp[j] & nc) | (nu & nc)) << 1;
        add_ks #(.W(T)) u_add (.a(s3), .b(c3 + T'(2)), .y(ppx[j]));   // -x = ~x + 1, twice
    end

    // ---- the path from the new word ----
    // ftune: P[m] - I[k-1] - Bp*eps on bits LO and up, and the integral's
    // step Bi*eps + Q[m] in carry-save form: for each m one tree of eps's
    // seven partial products and one register row
    logic [TW-1:0] rq [3];
    logic [7:0]    fn [3];
    logic          hi [3], lo [3];
    logic [T-1:0]  usj [3], ucj [3];
    for (genvar j = 0; j < 3; j++) begin : g_m
        logic [TW-1:0] opp [EW+1];
        logic [T-1:0]  opi [EW+1];
        logic [TW-1:0] sp, cp;
        for (genvar i = 0; i < EW; i++) begin : g_pp
            logic [T-1:0] sh;
            assign sh = nbp << i;
            assign opp[i] = eps[i] ? sh[T-1:LO] : '0;
            // the step from 2^-16 LSB up (its truncation biases the integral
            // by under 2e-4 LSB a cycle: 3e-4 UI of phase)
            assign opi[i] = eps[i] ? ((bi << i) & ~T'(8'hFF)) : '0;
        end
        assign opp[EW] = ppx[j][T-1:LO];
        assign opi[EW] = qq[j];
        csa_tree #(.N(EW+1), .W(TW)) u_tp (.op(opp), .s(sp), .c(cp));
        csa_tree #(.N(EW+1), .W(T))  u_ti (.op(opi), .s(usj[j]), .c(ucj[j]));
        add_ks #(.W(TW)) u_add (.a(sp), .b(cp), .y(rq[j]));
        assign lo[j] = rq[j][TW-1];
        assign hi[j] = !rq[j][TW-1] && (rq[j][TW-2:32-LO] != '0);
        assign fn[j] = hi[j] ? 8'd255 : lo[j] ? 8'd0 : rq[j][31-LO:24-LO];
    end

    logic [7:0]   ftune_next;
    logic         hi_now, lo_now, hold_int;
    always_comb begin
        case (m)
            -2'sd1:  begin ftune_next = fn[0]; hi_now = hi[0]; lo_now = lo[0]; end
            2'sd1:   begin ftune_next = fn[2]; hi_now = hi[2]; lo_now = lo[2]; end
            default: begin ftune_next = fn[1]; hi_now = hi[1]; lo_now = lo[1]; end
        endcase
        // anti-windup: phi_e < 0 raises ftune, phi_e > 0 lowers it
        hold_int = (sat_hi && phi_neg) || (sat_lo && !phi_neg);
    end

    // I + us + uc, clamped (registers only)
    localparam logic signed [T-1:0] IMAX = T'(1) <<< 33;    // 512 LSB
    logic signed [T-1:0] isum, iclamp;
    always_comb begin
        isum = integ + $signed(us) + $signed(uc);
        if (isum > IMAX)       iclamp = IMAX;
        else if (isum < -IMAX) iclamp = -IMAX;
        else                   iclamp = isum;
        // integ at the next cycle (the register's D, as below), as rows
        if (!loop_en)     begin ix[0] = '0;    ix[1] = '0; ix[2] = '0; end
        else if (eps_ok)  begin ix[0] = integ; ix[1] = us; ix[2] = uc; end
        else              begin ix[0] = integ; ix[1] = '0; ix[2] = '0; end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ  <= '0;
            for (int j = 0; j < 3; j++) begin usr[j] <= '0; ucr[j] <= '0; end
            sel_s  <= '0;
            sel_cn <= '1;
            ftune  <= FTUNE_RESET;
            sat_hi <= 1'b0;
            sat_lo <= 1'b0;
        end else if (!loop_en) begin
            integ  <= '0;
            sel_s  <= '0;
            sel_cn <= '1;
            ftune  <= ftune_lock;
            sat_hi <= 1'b0;
            sat_lo <= 1'b0;
        end else if (eps_ok) begin
            integ  <= iclamp;
            for (int j = 0; j < 3; j++) begin usr[j] <= usj[j]; ucr[j] <= ucj[j]; end
            for (int j = 0; j < 3; j++) begin
                sel_s[j]  <=  (m == 2'(j - 1)) && !hold_int;
                sel_cn[j] <= !((m == 2'(j - 1)) && !hold_int);
            end
            ftune  <= ftune_next;
            sat_hi <= hi_now;
            sat_lo <= lo_now;
        end
    end
endmodule
