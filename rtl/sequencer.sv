`timescale 1ns/1ps
// Start-up and acquisition on ckr (Olispan architecture, acquisition;
// design review R6, R7, F6).
// Order: bias settle (ckr counts BIAS_CYC cycles of the DCO at its reset
// codes), header search from the slowest code, band search, Kdco-hat from
// two fine codes 128 apart, the fine preset aimed at the target, a check
// that the preset lies within 2 MHz of it, then the loop closes (track).
// The target is N_t = N_c*(1 - 0.0025) with spread on (the triangle's
// centre) and N_c with it off.
// The header and band rule is the dco bench's (benches/dco.sp): the header
// is the slowest code whose band 0 at fine 128 reaches N_t; the band is that
// header's band whose fine-128 frequency is nearest N_t (a successive
// approximation finds the slowest band still at or above N_t, then its
// slower neighbour is read, unless the search's last trial was that band). The search only ever visits, at the chosen
// header and the slower ones, codes no faster than band 0 at fine 0 of the
// chosen header: the divider's bench verifies that range (F6).
// A frequency reading (R6): after a code change the logic waits SETTLE
// cycles (the DCO settles; gain_est measures P-bar again), then over WIN
// cycles with the divider at the fixed modulus 8 counts div edges E
// (N = E*8/WIN within 1/4) and, over the last 16 cycles, sums the TDC's
// phase advance eps[k] - eps[k-1] (taps, wrapped by P-bar and unwrapped
// around the first advance; read through two registers, so these advances
// are of words two cycles older than the count's window, at the same
// frequency); F = g*sum/16 is frac N, so N = F +
// round(E*8/WIN - F): about 0.2 MHz in 0.8 us. A reading whose words lack a
// valid edge or whose g is not measured yet is coarse (the count alone);
// the steps that need the fraction (Kdco-hat, preset, check) fail on it.
// Kdco-hat: kinv = 128/(N(fine 0) - N(fine 128)) LSB per UI (Q8.8), by a
// restoring division, with the band's own fine-128 reading from the band
// search (one reading saved; fine 0 is no faster than the header's band 0 at
// fine 0); the preset fine = 128 + (N(128) - N_t)*kinv, then up to three
// corrections fine += (N - N_t)*kinv (fine 1 = slower).
// Flagged end (fail high, the loop open, codes held; a write of RECAL or
// CAL_EN restarts): cause 1 no header reaches N_t (too slow); 2 the preset
// can't come within 2 MHz (no band reaches N_t, or fine at a rail); 3 the
// fine gain reads implausible (N(0) - N(128) <= 1/2: kinv would pass 256);
// 4 a reading needed the TDC's fraction and had none; 5 the loop, closed,
// did not lock within LOCK_WAIT cycles or lost lock, three times running.
// While tracking with cal_en, a loss of lock (lock_detect) or no lock within
// LOCK_WAIT cycles re-acquires from the band search at the same header.
// With cal_en low the registers' codes and kinv are used as they stand
// (manual), and the loop closes at once (state MAN).
module sequencer #(
    parameter int          EW        = 7,
    parameter int          CW        = 10,
    parameter logic        CAL_RESET = 1'b1,
    parameter int          BIAS_CYC  = 50,    // 1 us at 50 MHz
    parameter int          SETTLE    = 4,     // 80 ns: the count tolerates the ring's settling, the fraction starts 16 cycles later
    parameter int          LOCK_WAIT = 768,
    // the codes while in reset (manual: the registers' reset values)
    parameter logic [1:0]  HDR_RESET   = 2'd1,
    parameter logic [3:0]  BAND_RESET  = 4'd8,
    parameter logic [7:0]  FTUNE_RESET = 8'd128,
    parameter logic [15:0] KINV_RESET  = 16'd32000
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          cal_en,
    input  logic          recal,       // pulse: start again
    input  logic [24:0]   n_t,         // target, Q5.20
    input  logic [EW-1:0] eps,
    input  logic          eps_ok,
    input  logic [15:0]   pbar,        // Q8.8 taps
    input  logic [19:0]   g,           // measured, Q0.20
    input  logic          g_fresh,
    input  logic [CW-1:0] div_cnt,
    input  logic          lock,
    input  logic          loss,
    input  logic [1:0]    m_hdr,       // manual codes (registers)
    input  logic [3:0]    m_band,
    input  logic [7:0]    m_ftune,
    input  logic [15:0]   m_kinv,
    output logic [1:0]    hdr,
    output logic [3:0]    band,
    output logic [7:0]    ftune_lock,  // ftune polarity (fine = ~ftune)
    output logic [15:0]   kinv,
    output logic          acq,         // readings: divider at modulus 8, dither off
    output logic          track,       // the loop may close
    output logic          restart,     // gain_est: measure P-bar again
    output logic [3:0]    state,
    output logic          fail,
    output logic [2:0]    cause,
    output logic [25:0]   n_read,      // the last reading, Q6.20
    output logic [15:0]   kinv_meas
);
    typedef enum logic [3:0] {
        S_MAN = 4'd0, S_BIAS = 4'd1, S_HDR = 4'd2, S_SAR = 4'd3, S_NEXT = 4'd4,
        S_K0 = 4'd5, S_KD = 4'd6, S_DIV = 4'd7, S_PRE = 4'd8, S_CHK = 4'd9,
        S_FIX = 4'd10, S_TRACK = 4'd11, S_FAIL = 4'd12, S_READ = 4'd13, S_FRAC = 4'd14,
        S_CMP = 4'd15
    } st_t;
    localparam logic [25:0] TWO_MHZ = 26'd41943;     // 0.04 in N (2 MHz at 50 MHz), Q.20
    localparam logic [25:0] HALF    = 26'd524288;    // 1/2 in N
    localparam int          WIN     = 32;            // N = E/4: the reading's sums assume 32

    st_t         st, ret;
    logic [1:0]  h;
    logic [3:0]  b, sar_bit;
    logic [7:0]  fine_c;             // DCO polarity
    logic [2:0]  tries;
    logic [1:0]  reacq;
    logic [9:0]  cyc;
    logic [25:0] ntq;                // N_t, Q6.20
    logic [25:0] n_band;             // the band's fine-128 reading
    logic        cal_d;

    // ---- reading ----
    logic [5:0]         rc;          // cycle in the reading
    logic [CW-1:0]      cnt_a;
    logic [EW-1:0]      e_prev;
    logic               e_prev_ok;
    logic signed [16:0] dref;        // first advance, Q8.8 taps
    logic signed [20:0] dsum;        // Q.8 taps
    logic [4:0]         nval;
    logic               rd_fine, rd_first;
    logic [CW-1:0]      ecnt;
    logic signed [16:0] drel_r;      // an unwrapped advance, summed a cycle later
    logic               acc_b;
    logic               frac2;       // S_FRAC's second cycle
    logic [29:0]        tq;          // Nc - F + 1/2, Q.20
    logic signed [27:0] fsum_r;
    // a reading's comparisons, registered (S_CMP) for the states after it
    logic               ge_r, nx_r;
    logic signed [26:0] dk_r, dc_r;

    logic signed [16:0] dadv, dwr, drel;
    logic signed [16:0] hp;          // P-bar/2
    // the word's eps is read a cycle late (eps_s), and the wrapped advance
    // is a register (dwr_r) before it is unwrapped and summed: nothing here
    // lies on the one-cycle path, and no cycle holds more than two adders
    logic [EW-1:0]      eps_s;
    logic               eps_ok_s, dv_r;
    logic signed [16:0] dwr_r;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            eps_s <= '0; eps_ok_s <= 1'b0; e_prev <= '0; e_prev_ok <= 1'b0;
            dwr_r <= '0; dv_r <= 1'b0;
        end else begin
            eps_s     <= eps;
            eps_ok_s  <= eps_ok;
            e_prev    <= eps_s;
            e_prev_ok <= eps_ok_s;
            dwr_r     <= dwr;
            dv_r      <= eps_ok_s && e_prev_ok;
        end
    end

    always_comb begin
        hp   = $signed({2'b00, pbar[15:1]});
        dadv = $signed({2'b00, 7'(eps_s), 8'd0}) - $signed({2'b00, 7'(e_prev), 8'd0});
        dwr  = dadv;
        if (dwr >= hp)       dwr = dwr - $signed({1'b0, pbar});
        else if (dwr < -hp)  dwr = dwr + $signed({1'b0, pbar});
        drel = dwr_r;
        if (!rd_first) begin
            if (drel - dref > hp)        drel = drel - $signed({1'b0, pbar});
            else if (drel - dref < -hp)  drel = drel + $signed({1'b0, pbar});
        end
    end

    // ---- multiplier: mp = ma*mb, ma signed, mb unsigned 20 bits: a
    //      carry-save tree and one adder (mac_csa), its result registered a
    //      clock after the request (m_go), the two clocks of m_busy ----
    logic               m_go, m_busy;
    logic signed [47:0] ma, mp;
    logic [19:0]        mb;
    logic [47:0]        m_y;
    logic [47:0]        m_e [1];
    assign m_e[0] = '0;
    mac_csa #(.W(48), .BW(20), .NE(0)) u_mul (.a(ma), .b(mb), .e(m_e), .y(m_y));
    // ---- restoring divider: kinv = 2^35/dn ----
    logic               d_go, d_busy;
    logic [25:0]        drem;
    logic [26:0]        dden, dsh;
    logic [5:0]         dcnt;
    logic [15:0]        dquo;
    logic [27:0]        ddif;        // dsh - dden, its top bit the borrow

    logic signed [26:0] dk, dc;      // N(64) - N(192); N - N_t (Q.20)
    logic signed [27:0] fsum;        // F, Q.20
    logic [3:0]         nb;          // the band after this trial

    always_comb begin
        ntq  = {1'b0, n_t};
        fsum = 28'(mp >>> 12);
        dk   = 27'($signed({1'b0, n_read}) - $signed({1'b0, n_band}));   // N(fine 0) - N(128)
        dc   = 27'($signed({1'b0, n_read}) - $signed({1'b0, ntq}));
        nb   = ge_r ? b : (b & ~sar_bit);
        dsh  = {drem, 1'b0};              // the dividend's bits below 16 are zero
        ddif = {1'b0, dsh} - {1'b0, dden};
    end

    function automatic logic [7:0] clip_fine(input logic signed [47:0] v);   // v: Q.28 codes
        logic signed [47:0] r;
        r = (v + (48'sd1 <<< 27)) >>> 28;
        if (r < 48'sd8)        clip_fine = 8'd8;
        else if (r > 48'sd247) clip_fine = 8'd247;
        else                   clip_fine = r[7:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= CAL_RESET ? S_BIAS : S_MAN;
            ret <= S_MAN;
            h <= 2'd0; b <= 4'd0; sar_bit <= 4'd8; fine_c <= 8'd128;
            tries <= '0; reacq <= '0; cyc <= '0;
            n_band <= '0; n_read <= '0;
            kinv_meas <= 16'd0;
            fail <= 1'b0; cause <= '0;
            cal_d <= CAL_RESET;
            rc <= '0; cnt_a <= '0; dref <= '0; dsum <= '0;
            drel_r <= '0; acc_b <= 1'b0; frac2 <= 1'b0; tq <= '0; fsum_r <= '0;
            ge_r <= 1'b0; nx_r <= 1'b0; dk_r <= '0; dc_r <= '0;
            nval <= '0; rd_fine <= 1'b0; rd_first <= 1'b1; ecnt <= '0;
            m_go <= 1'b0; m_busy <= 1'b0; ma <= '0; mb <= '0; mp <= '0;
            d_go <= 1'b0; d_busy <= 1'b0; drem <= '0; dden <= '0; dcnt <= '0; dquo <= '0;

            restart <= 1'b0;
        end else begin
            restart <= 1'b0;
            m_go <= 1'b0;
            d_go <= 1'b0;
            cal_d <= cal_en;
            cyc <= cyc + 10'd1;

            // multiplier
            if (m_go) begin
                m_busy <= 1'b1;
            end else if (m_busy) begin
                mp     <= $signed(m_y);
                m_busy <= 1'b0;
            end
            // divider: 36 steps over the dividend 2^35
            if (d_go) begin
                // kinv < 2^16 as dden > 2^19: the quotient's bits above 15
                // are zero, so the division starts with 2^35 >> 16 = 2^19
                d_busy <= 1'b1; drem <= 26'd524288; dquo <= '0; dcnt <= 6'd16;
            end else if (d_busy) begin
                if (!ddif[27]) begin
                    drem <= 26'(ddif[26:0]);   // below dden: bit 26 is 0
                    dquo <= {dquo[14:0], 1'b1};
                end else begin
                    drem <= dsh[25:0];
                    dquo <= {dquo[14:0], 1'b0};
                end
                dcnt <= dcnt - 6'd1;
                if (dcnt == 6'd1) d_busy <= 1'b0;
            end

            if (!cal_en) begin
                st <= S_MAN;
                fail <= 1'b0;
            end else if ((cal_en && !cal_d) || recal) begin
                h <= 2'd0; fail <= 1'b0; cause <= '0; reacq <= '0;
                b <= 4'd0; fine_c <= 8'd128;
                st <= S_READ; ret <= S_HDR; rc <= '0; restart <= 1'b1;
            end else begin
                case (st)
                S_MAN: st <= S_MAN;
                S_BIAS: begin
                    if (cyc >= 10'(BIAS_CYC)) begin
                        h <= 2'd0; b <= 4'd0; fine_c <= 8'd128;
                        st <= S_READ; ret <= S_HDR; rc <= '0; restart <= 1'b1;
                    end
                end
                // ---- a reading at (h, b, fine_c); then state ret ----
                S_READ: begin
                    rc <= rc + 6'd1;
                    if (rc == 6'(SETTLE - 1)) begin
                        cnt_a <= div_cnt;
                        dsum <= '0; nval <= '0; rd_first <= 1'b1;
                    end
                    // the last 16 advances of the window (each two cycles late),
                    // unwrapped into drel_r, then summed a cycle later
                    acc_b <= 1'b0;
                    if (rc >= 6'(SETTLE + WIN - 16) && rc <= 6'(SETTLE + WIN - 1) && dv_r) begin
                        rd_first <= 1'b0;
                        if (rd_first) dref <= dwr_r;
                        drel_r <= drel;
                        acc_b  <= 1'b1;
                        nval   <= nval + 5'd1;
                    end
                    if (acc_b) dsum <= dsum + 21'(drel_r);
                    if (rc == 6'(SETTLE + WIN - 1)) ecnt <= div_cnt - cnt_a;
                    if (rc == 6'(SETTLE + WIN)) begin
                        rd_fine <= (nval == 5'd16) && g_fresh;
                        // F = g*dsum/16: Q.8 * Q0.20 -> Q.28, /16 -> Q.20 is >> 12
                        ma <= 48'(dsum) + (acc_b ? 48'(drel_r) : 48'sd0);
                        mb <= g;
                        m_go <= 1'b1;
                        frac2 <= 1'b0;
                        st <= S_FRAC;
                    end
                end
                S_FRAC: begin
                    if (!m_go && !m_busy) begin
                        // coarse N = E*8/WIN (WIN = 32: E/4), Q.20; with the
                        // fraction, N = F + round(Nc - F), over two cycles
                        if (!frac2) begin
                            fsum_r <= fsum;
                            tq     <= {2'b00, ecnt, 18'd0} - 30'(fsum) + 30'(HALF);
                            frac2  <= 1'b1;
                        end else begin
                            if (rd_fine) n_read <= 26'(((tq >> 20) << 20) + 30'(fsum_r));
                            else         n_read <= 26'({ecnt, 18'd0});
                            st <= S_CMP;
                        end
                    end
                end
                S_CMP: begin
                    ge_r <= (n_read >= ntq);
                    nx_r <= (ntq - n_read >= n_band - ntq);
                    dk_r <= dk;
                    dc_r <= dc;
                    st   <= ret;
                end
                // ---- header: the slowest whose band 0 at fine 128 reaches N_t ----
                S_HDR: begin
                    if (ge_r) begin
                        n_band <= n_read;
                        sar_bit <= 4'd8;
                        b <= 4'd8;
                        st <= S_READ; ret <= S_SAR; rc <= '0; restart <= 1'b1;
                    end else if (h == 2'd3) begin
                        st <= S_FAIL; cause <= 3'd1;
                    end else begin
                        h <= h + 2'd1;
                        st <= S_READ; ret <= S_HDR; rc <= '0; restart <= 1'b1;
                    end
                end
                // ---- band: successive approximation (band 1 = slower) ----
                S_SAR: begin
                    if (ge_r) n_band <= n_read;
                    if (sar_bit == 4'd1) begin
                        b <= nb;
                        if (!ge_r) begin
                            // the last trial (nb + 1) failed: it is band + 1,
                            // just read; keep the nearer of the two
                            if (!nx_r) begin
                                b <= nb + 4'd1;
                                n_band <= n_read;
                            end
                            fine_c <= 8'd0;
                            st <= S_READ; ret <= S_K0; rc <= '0; restart <= 1'b1;
                        end else if (nb == 4'd15) begin
                            fine_c <= 8'd0;
                            st <= S_READ; ret <= S_K0; rc <= '0; restart <= 1'b1;
                        end else begin
                            b <= nb + 4'd1;
                            st <= S_READ; ret <= S_NEXT; rc <= '0; restart <= 1'b1;
                        end
                    end else begin
                        sar_bit <= sar_bit >> 1;
                        b <= nb | (sar_bit >> 1);
                        st <= S_READ; ret <= S_SAR; rc <= '0; restart <= 1'b1;
                    end
                end
                // band + 1 read: keep it if nearer N_t than band
                S_NEXT: begin
                    if (nx_r) b <= b - 4'd1;
                    else      n_band <= n_read;     // band + 1's fine-128 reading
                    fine_c <= 8'd0;
                    st <= S_READ; ret <= S_K0; rc <= '0; restart <= 1'b1;
                end
                // Kdco-hat: the chosen band at fine 0 against its fine-128
                // reading (n_band), 128 codes apart
                S_K0: begin
                    if (!rd_fine) begin st <= S_FAIL; cause <= 3'd4; end
                    else if (dk_r <= 27'sd524288) begin st <= S_FAIL; cause <= 3'd3; end
                    else begin
                        dden <= 27'(dk_r);
                        d_go <= 1'b1;
                        st <= S_DIV;
                    end
                end
                S_DIV: begin
                    if (!d_go && !d_busy) begin
                        kinv_meas <= dquo;
                        // preset: fine = 128 + (N(128) - N_t)*kinv
                        ma <= 48'($signed({1'b0, n_band}) - $signed({1'b0, ntq}));
                        mb <= {4'd0, dquo};
                        m_go <= 1'b1;
                        tries <= '0;
                        st <= S_PRE;
                    end
                end
                S_PRE: begin
                    if (!m_go && !m_busy) begin
                        // mp: Q.20 * Q8.8 = Q.28 codes
                        fine_c <= clip_fine(mp + (48'sd128 <<< 28));
                        st <= S_READ; ret <= S_CHK; rc <= '0; restart <= 1'b1;
                    end
                end
                S_CHK: begin
                    if (!rd_fine) begin st <= S_FAIL; cause <= 3'd4; end
                    else if (dc_r <= $signed({1'b0, TWO_MHZ}) && dc_r >= -$signed({1'b0, TWO_MHZ})) begin
                        st <= S_TRACK; cyc <= '0;
                    end else if (tries == 3'd3) begin
                        st <= S_FAIL; cause <= 3'd2;
                    end else begin
                        tries <= tries + 3'd1;
                        ma <= 48'(dc_r);
                        mb <= {4'd0, kinv_meas};
                        m_go <= 1'b1;
                        st <= S_FIX;
                    end
                end
                S_FIX: begin
                    if (!m_go && !m_busy) begin
                        fine_c <= clip_fine(mp + (48'(fine_c) <<< 28));
                        st <= S_READ; ret <= S_CHK; rc <= '0; restart <= 1'b1;
                    end
                end
                S_TRACK: begin
                    if (lock) begin
                        cyc <= '0;
                        reacq <= '0;
                    end
                    if (loss || (!lock && cyc >= 10'(LOCK_WAIT))) begin
                        if (reacq == 2'd2) begin
                            st <= S_FAIL; cause <= 3'd5;
                        end else begin
                            reacq <= reacq + 2'd1;
                            b <= 4'd0; fine_c <= 8'd128;
                            st <= S_READ; ret <= S_HDR; rc <= '0; restart <= 1'b1;
                        end
                    end
                end
                S_FAIL: fail <= 1'b1;
                default: st <= S_FAIL;
                endcase
            end
        end
    end

    // the codes and kinv are registers (a cycle after the state that sets
    // them): nothing downstream waits on the state's decode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hdr        <= CAL_RESET ? 2'd0   : HDR_RESET;
            band       <= CAL_RESET ? 4'd0   : BAND_RESET;
            ftune_lock <= CAL_RESET ? 8'd127 : FTUNE_RESET;   // fine 128
            kinv       <= CAL_RESET ? 16'd0  : KINV_RESET;
        end else if (st == S_MAN) begin
            hdr <= m_hdr; band <= m_band; ftune_lock <= m_ftune; kinv <= m_kinv;
        end else begin
            hdr <= h; band <= b; ftune_lock <= ~fine_c; kinv <= kinv_meas;
        end
    end

    always_comb begin
        state = st;
        acq   = (st != S_MAN) && (st != S_TRACK);
        track = (st == S_MAN) || (st == S_TRACK);
    end
endmodule
