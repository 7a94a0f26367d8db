`timescale 1ns/1ps
// Olispan logic top (Olispan architecture, "Logic"; the register map is
// docs/registers.md).
// Clock domains:
//   ckr  - REF retimed by the DCO: TDC capture, phase error, PI, LMS, dither,
//          triangle, lock and loss of lock, start-up and acquisition
//   div  - divider output: the triangle's second copy, MASH 1-1, the modulus
//          register, the div-edge counter
//   pclk - APB registers and the watchdog that flags ckr stopped
// rst_n is asynchronous, active low; each domain releases through its own
// reset synchroniser, so ckr and div need not run during reset.
// Settings cross from pclk by toggle handshake (cdc_bundle), status returns
// by a handshake bundle and, for lock, a two-flop synchroniser.
// Latency: tdc_q is captured at the ckr rising edge after REF k; fine is
// registered at the next ckr rising edge from that word (one reference
// cycle; the path in between is decode -> Bp*eps -> sum -> round ->
// saturate, F3).
// From reset with CAL_EN set the sequencer waits for the bias, acquires
// (header, band, Kdco-hat, fine preset) and closes the loop; with CAL_EN
// clear the registers' codes and kinv are used and the loop closes as soon
// as g is measured (what the loop bench's transistor runs use).
module olispan_ctrl #(
    parameter int          TDC_N         = 128,
    parameter logic [24:0] N_RESET       = 25'd20840448, // 19.875 (5.20)
    parameter logic [7:0]  FTUNE_RESET   = 8'd128,
    parameter logic [3:0]  BAND_RESET    = 4'd8,
    parameter logic [1:0]  HDR_RESET     = 2'd1,
    parameter logic [15:0] KINV_RESET    = 16'd32000,    // 125.0 (8.8)
    parameter logic        LOOP_EN_RESET = 1'b1,
    parameter logic        DITH_EN_RESET = 1'b1,
    parameter logic        CAL_EN_RESET  = 1'b1,
    parameter logic        SSC_EN_RESET  = 1'b0,
    parameter logic        LMS_EN_RESET  = 1'b1,
    parameter logic [19:0] G_RESET       = 20'd20972     // 1/50 UI per tap (0.20), never used closed
) (
    input  logic             ckr,
    input  logic             div,
    input  logic             pclk,
    input  logic             rst_n,
    input  logic             psel,
    input  logic             penable,
    input  logic             pwrite,
    input  logic [5:0]       paddr,
    input  logic [31:0]      pwdata,
    output logic [31:0]      prdata,
    output logic             pready,
    input  logic [TDC_N-1:0] tdc_q,
    output logic             en,
    output logic [1:0]       hdr,
    output logic [3:0]       band,
    output logic [7:0]       fine,
    output logic [1:0]       dith,
    output logic [4:0]       mod,
    output logic             lock,
    output logic             lol
);
    localparam int EW = $clog2(TDC_N);
    localparam int PW = $clog2(TDC_N) + 1;
    localparam int CW = 10;                        // div-edge counter
    localparam logic [5:0] CTRL_RESET = {1'b0, LMS_EN_RESET, SSC_EN_RESET, CAL_EN_RESET,
                                         LOOP_EN_RESET, DITH_EN_RESET};
    localparam int KW = 25 + 8 + 4 + 2 + 16 + 5 + 1;   // ckr settings bundle
    // the triangle's step for N_RESET (triangle.sv) and acquisition's target
    localparam logic [17:0] DELTA_RESET = 18'(({17'd0, N_RESET} * 42'd27047) >> 24);
    localparam logic [24:0] NT_RESET    = SSC_EN_RESET ? N_RESET - 25'(({14'd0, N_RESET} * 39'd10486) >> 22)
                                                       : N_RESET;
    localparam int SW = 26 + 20 + 20 + 16 + 14 + 4 + 3 + 3 + 1 + 1;   // status bundle

    // ---------------- resets ----------------
    logic rst_ckr_n, rst_div_n, rst_pclk_n;
    rst_sync u_rs_ckr  (.clk(ckr),  .rst_n(rst_n), .rst_n_sync(rst_ckr_n));
    rst_sync u_rs_div  (.clk(div),  .rst_n(rst_n), .rst_n_sync(rst_div_n));
    rst_sync u_rs_pclk (.clk(pclk), .rst_n(rst_n), .rst_n_sync(rst_pclk_n));

    // ---------------- pclk: registers and watchdog ----------------
    logic [24:0] p_nfrac;
    logic [7:0]  p_ftune_lock;
    logic [3:0]  p_band;
    logic [1:0]  p_hdr;
    logic [15:0] p_kinv;
    logic [5:0]  p_ctrl;
    logic        p_recal_t;
    logic        lock_p, ckr_stop;
    logic [SW-1:0] p_st;
    logic [25:0] p_nread;
    logic [19:0] p_g, p_gd;
    logic [15:0] p_kinv_meas;
    logic [13:0] p_codes;
    logic [3:0]  p_state;
    logic [2:0]  p_cause, p_loss;
    logic        p_fail, p_track;
    assign {p_nread, p_g, p_gd, p_kinv_meas, p_codes, p_state, p_cause, p_loss, p_fail, p_track} = p_st;

    regs #(
        .N_RESET(N_RESET), .FTUNE_RESET(FTUNE_RESET), .BAND_RESET(BAND_RESET),
        .HDR_RESET(HDR_RESET), .KINV_RESET(KINV_RESET), .CTRL_RESET(CTRL_RESET)
    ) u_regs (
        .pclk(pclk), .rst_n(rst_pclk_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(prdata), .pready(pready),
        .lock_s(lock_p), .ckr_stop(ckr_stop),
        .st_nread(p_nread), .st_g(p_g), .st_gd(p_gd), .st_kinv(p_kinv_meas),
        .st_codes(p_codes), .st_state(p_state), .st_cause(p_cause), .st_loss(p_loss),
        .st_fail(p_fail), .st_track(p_track),
        .nfrac(p_nfrac), .ftune_lock(p_ftune_lock), .band(p_band), .hdr(p_hdr),
        .kinv(p_kinv), .ctrl(p_ctrl), .recal_t(p_recal_t)
    );

    assign en = ~p_ctrl[5];

    // watchdog: ckr's heartbeat (a toggle every 8 ckr cycles) must change
    // within 256 pclk cycles (2.6 us at 100 MHz), else ckr is flagged
    // stopped and lock is held low: a stopped DCO freezes the ckr domain (F11)
    logic       hb, hb_p, hb_pd;
    logic [8:0] wd;
    sync2 #(.RESET_VAL(1'b0)) u_sy_hb (.clk(pclk), .rst_n(rst_pclk_n), .d(hb), .q(hb_p));
    always_ff @(posedge pclk or negedge rst_pclk_n) begin
        if (!rst_pclk_n) begin
            hb_pd    <= 1'b0;
            wd       <= '0;
            ckr_stop <= 1'b0;
        end else begin
            hb_pd <= hb_p;
            if (hb_p != hb_pd) begin
                wd       <= '0;
                ckr_stop <= 1'b0;
            end else if (wd[8]) begin
                ckr_stop <= 1'b1;
            end else begin
                wd <= wd + 9'd1;
            end
        end
    end

    logic lock_c;        // ckr domain lock
    sync2 #(.RESET_VAL(1'b0)) u_sy_lock (.clk(pclk), .rst_n(rst_pclk_n), .d(lock_c), .q(lock_p));
    assign lock = lock_c & ~ckr_stop;
    assign lol  = ~lock;

    // ---------------- crossings ----------------
    logic [KW-1:0] c_set;
    cdc_bundle #(
        .W(KW),
        .RESET_VAL({N_RESET, FTUNE_RESET, BAND_RESET, HDR_RESET, KINV_RESET, CTRL_RESET[4:0], 1'b0})
    ) u_cdc_ckr (
        .src_clk(pclk), .src_rst_n(rst_pclk_n),
        .src_data({p_nfrac, p_ftune_lock, p_band, p_hdr, p_kinv, p_ctrl[4:0], p_recal_t}),
        .dst_clk(ckr), .dst_rst_n(rst_ckr_n), .dst_data(c_set)
    );
    logic [24:0] c_nfrac;
    logic [7:0]  c_ftune_lock;
    logic [3:0]  c_band;
    logic [1:0]  c_hdr;
    logic [15:0] c_kinv;
    logic [4:0]  c_ctrl;   // PD stays in pclk (en)
    logic        c_recal_t, c_recal_d;
    assign {c_nfrac, c_ftune_lock, c_band, c_hdr, c_kinv, c_ctrl, c_recal_t} = c_set;
    logic c_dith_en, c_loop_en, c_cal_en, c_ssc_en, c_lms_en;
    assign {c_lms_en, c_ssc_en, c_cal_en, c_loop_en, c_dith_en} = c_ctrl;

    // from N_c, in ckr, by shift and add (one shifted copy a cycle, 15
    // cycles after N_c changes; quasi-static): the triangle's step N_c*27047
    // >> 24 (Q.28, triangle.sv) and acquisition's target N_c*(1 - 0.0025)
    // with spread on (the triangle's centre; 0.0025 = 10486/2^22), else N_c.
    // div takes N_c, spread on and the step from ckr, so both copies of the
    // triangle step alike.
    localparam logic [14:0] KD = 15'd27047;
    localparam logic [14:0] KT = 15'd10486;
    logic [17:0] c_delta;
    logic [24:0] n_t, mc_n;
    logic [41:0] mc_d, mc_t, mc_sh;   // the sums and N_c shifted by mc_i
    logic [3:0]  mc_i;
    logic        mc_busy;
    always_ff @(posedge ckr or negedge rst_ckr_n) begin
        if (!rst_ckr_n) begin
            c_delta <= DELTA_RESET;
            n_t     <= NT_RESET;
            mc_n    <= N_RESET;
            mc_d    <= {17'd0, N_RESET} * 42'(KD);
            mc_t    <= {17'd0, N_RESET} * 42'(KT);
            mc_i    <= '0;
            mc_sh   <= '0;
            mc_busy <= 1'b0;
        end else begin
            if (mc_busy) begin
                if (KD[mc_i]) mc_d <= mc_d + mc_sh;
                if (KT[mc_i]) mc_t <= mc_t + mc_sh;
                mc_sh <= mc_sh << 1;
                mc_i  <= mc_i + 4'd1;
                if (mc_i == 4'd14) mc_busy <= 1'b0;
            end else if (mc_n != c_nfrac) begin
                mc_n <= c_nfrac; mc_sh <= 42'(c_nfrac); mc_d <= '0; mc_t <= '0; mc_i <= '0;
                mc_busy <= 1'b1;
            end else begin
                // the products are those of mc_n = N_c
                c_delta <= 18'(mc_d >> 24);
                n_t     <= c_ssc_en ? mc_n - 25'(mc_t >> 22) : mc_n;
            end
        end
    end

    logic [43:0] d_set;
    cdc_bundle #(.W(44), .RESET_VAL({N_RESET, SSC_EN_RESET, DELTA_RESET}))
    u_cdc_div (
        .src_clk(ckr), .src_rst_n(rst_ckr_n), .src_data({mc_n, c_ssc_en, c_delta}),
        .dst_clk(div), .dst_rst_n(rst_div_n), .dst_data(d_set)
    );

    // ---------------- ckr: triangle, phase path ----------------
    logic        acq;      // the sequencer is acquiring: divider at modulus 8, triangle held
    logic [24:0] c_n;          // N[k]
    logic        c_sweeping;
    triangle #(.N_RESET(N_RESET)) u_tri_c (.clk(ckr), .rst_n(rst_ckr_n), .en(c_ssc_en), .clr(acq),
                      .n_c(c_nfrac),
                      .delta(c_delta),
                      .n_eff(c_n), .sweeping(c_sweeping));

    logic [TDC_N-1:0] q_r;      // TDC word of the last REF
    logic [1:0]       d_app;    // dither that was applied at that REF
    always_ff @(posedge ckr or negedge rst_ckr_n) begin
        if (!rst_ckr_n) begin
            q_r   <= '0;
            d_app <= 2'd0;
        end else begin
            q_r   <= tdc_q;
            d_app <= dith;
        end
    end

    logic [EW-1:0] eps;
    logic          eps_ok;
    logic [PW-1:0] per;
    logic          per_ok;
    tdc_decode #(.TDC_N(TDC_N), .EW(EW), .PW(PW)) u_dec (
        .q(q_r), .eps(eps), .eps_ok(eps_ok), .per(per), .per_ok(per_ok)
    );

    logic [15:0] pbar;
    logic [19:0] g_meas, g_val, gd, g;
    logic        g_ok, g_fresh, restart, g_set;
    gain_est #(.PW(PW), .G_RESET(G_RESET)) u_gain (
        .clk(ckr), .rst_n(rst_ckr_n), .per(per), .per_ok(per_ok), .restart(restart),
        .pbar(pbar), .g(g_meas), .g_ok(g_ok), .fresh(g_fresh), .g_set(g_set), .g_val(g_val)
    );

    logic loop_on, loop_on_d, lms_act;
    // g in use: the LMS's register, which follows the measurement while the
    // loop is open (lms.sv)

    logic               walk;
    logic               sweep;
    logic signed [19:0] phi_e;
    logic               phi_ok;
    logic signed [1:0]  m;
    logic               phi_neg;
    logic [EW+12:0]     ge_s, ge_c;
    logic [19:0]        r_acc, c_pred, c_nx;
    logic [1:0]         d_nx;
    assign walk  = !c_sweeping && (c_nfrac[19:0] == 20'd0);
    assign sweep = (c_n[19:0] != 20'd0);
    phase_error #(.EW(EW), .R1_RESET(N_RESET[19:0])) u_pe (
        .clk(ckr), .rst_n(rst_ckr_n), .nstep(c_n[19:0]), .walk(walk),
        .eps(eps), .eps_ok(eps_ok), .g(g), .gd(gd), .d_nn(d_nx),
        .phi_e(phi_e), .phi_ok(phi_ok), .m(m), .phi_neg(phi_neg), .ge_s(ge_s), .ge_c(ge_c),
        .r_acc(r_acc), .c_pred(c_pred), .c_nx(c_nx)
    );

    // ---------------- ckr: sequencer ----------------
    logic [CW-1:0] div_cnt;
    div_counter #(.W(CW)) u_dcnt (.div(div), .rst_div_n(rst_div_n), .ckr(ckr),
                                  .rst_ckr_n(rst_ckr_n), .cnt(div_cnt));

    always_ff @(posedge ckr or negedge rst_ckr_n) begin
        if (!rst_ckr_n) c_recal_d <= 1'b0;
        else            c_recal_d <= c_recal_t;
    end

    logic [7:0]  ftune_lock_s, ftune;
    logic [15:0] kinv, kinv_meas;
    logic        track, s_fail, loss, lock_ph, count_ok, win_done;
    logic [3:0]  s_state;
    logic [2:0]  s_cause, loss_cause;
    logic [25:0] n_read;
    sequencer #(.EW(EW), .CW(CW), .CAL_RESET(CAL_EN_RESET), .HDR_RESET(HDR_RESET),
                .BAND_RESET(BAND_RESET), .FTUNE_RESET(FTUNE_RESET), .KINV_RESET(KINV_RESET)) u_seq (
        .clk(ckr), .rst_n(rst_ckr_n), .cal_en(c_cal_en), .recal(c_recal_t != c_recal_d),
        .n_t(n_t), .eps(eps), .eps_ok(eps_ok), .pbar(pbar), .g(g_meas), .g_fresh(g_fresh),
        .div_cnt(div_cnt), .lock(lock_c), .loss(loss),
        .m_hdr(c_hdr), .m_band(c_band), .m_ftune(c_ftune_lock), .m_kinv(c_kinv),
        .hdr(hdr), .band(band), .ftune_lock(ftune_lock_s), .kinv(kinv),
        .acq(acq), .track(track), .restart(restart), .state(s_state), .fail(s_fail),
        .cause(s_cause), .n_read(n_read), .kinv_meas(kinv_meas)
    );

    // the loop closes only once g is measured from the TDC's words (F1): no
    // preset g reaches the filter
    assign loop_on = c_loop_en & track & g_ok;

    logic signed [36:0] integ;
    logic sat_hi, sat_lo;
    pi_filter #(.EW(EW), .FTUNE_RESET(FTUNE_RESET)) u_pi (
        .clk(ckr), .rst_n(rst_ckr_n), .eps(eps), .eps_ok(eps_ok), .m(m),
        .phi_neg(phi_neg), .loop_en(loop_on),
        .ftune_lock(ftune_lock_s), .kinv(kinv), .g(g), .c_next(c_nx),
        .ftune(ftune), .integ(integ), .sat_hi(sat_hi), .sat_lo(sat_lo)
    );
    assign fine = ~ftune;

    dither u_dith (.clk(ckr), .rst_n(rst_ckr_n), .en(c_dith_en & loop_on), .d(dith), .d_nx(d_nx));

    // the lock detector reads phi_e a cycle late, the LMS phi_e, g*eps and d
    // two cycles late (g*eps is added up in between): off the timing path
    logic signed [19:0] phi_l, phi_l2;
    logic               phi_l_ok;
    logic [EW+12:0]     gs_r, gc_r, ge_r;
    logic [20:0]        r_l;
    logic [1:0]         d_l, d_l2;
    logic [3:0]         hbc;
    assign ge_r = gs_r + gc_r;
    always_ff @(posedge ckr or negedge rst_ckr_n) begin
        if (!rst_ckr_n) begin
            phi_l     <= 20'sd0;
            phi_l2    <= 20'sd0;
            phi_l_ok  <= 1'b0;
            gs_r      <= '0;
            gc_r      <= '0;
            r_l       <= '0;
            d_l       <= '0;
            d_l2      <= '0;
            loop_on_d <= 1'b0;
            lms_act   <= 1'b0;
            hbc       <= '0;
            hb        <= 1'b0;
        end else begin
            phi_l     <= phi_e;
            phi_l2    <= phi_l;
            phi_l_ok  <= phi_ok & loop_on;   // an open loop is never locked
            gs_r      <= ge_s;
            gc_r      <= ge_c;
            // g*eps, Q1.20 from Q.12, clamped below 2 (a measured g keeps it
            // below 1 + a tap)
            r_l       <= (ge_r[EW+12:13] != '0) ? 21'h1FFFFF : {ge_r[12:0], 8'd0};
            d_l       <= d_app;
            d_l2      <= d_l;
            loop_on_d <= loop_on;
            lms_act   <= loop_on;
            hbc       <= hbc + 4'd1;
            if (hbc == 4'd7 || hbc == 4'd15) hb <= ~hb;
        end
    end

    lms #(.G_RESET(G_RESET)) u_lms (
        .clk(ckr), .rst_n(rst_ckr_n), .load(loop_on & ~loop_on_d), .active(lms_act),
        .g_set(g_set), .g_in(g_val),
        .run(lms_act & lock_ph), .sweep(sweep), .en_g(c_lms_en), .en_gd(c_lms_en & c_dith_en),
        .phi(phi_l2), .r(r_l), .d(d_l2), .g(g), .gd(gd)
    );

    lock_detect #(.CW(CW)) u_lock (
        .clk(ckr), .rst_n(rst_ckr_n), .run(loop_on_d), .phi_e(phi_l), .phi_ok(phi_l_ok),
        .ftune(ftune), .div_cnt(div_cnt), .lock(lock_c), .phase_ok(lock_ph),
        .count_ok(count_ok), .win_done(win_done), .loss(loss), .cause(loss_cause)
    );

    // status to pclk
    cdc_bundle #(.W(SW), .RESET_VAL('0)) u_cdc_st (
        .src_clk(ckr), .src_rst_n(rst_ckr_n),
        .src_data({n_read, g, gd, kinv_meas, fine, band, hdr, s_state, s_cause, loss_cause,
                   s_fail, track}),
        .dst_clk(pclk), .dst_rst_n(rst_pclk_n), .dst_data(p_st)
    );

    // ---------------- div: triangle copy, MASH and modulus ----------------
    logic [24:0] d_n;
    logic        d_acq, d_sweeping;   // d_sweeping: observation point
    triangle #(.N_RESET(N_RESET)) u_tri_d (.clk(div), .rst_n(rst_div_n), .en(d_set[18]), .clr(d_acq),
                      .n_c(d_set[43:19]), .delta(d_set[17:0]),
                      .n_eff(d_n), .sweeping(d_sweeping));
    sync2 #(.RESET_VAL(CAL_EN_RESET)) u_sy_acq (.clk(div), .rst_n(rst_div_n), .d(acq), .q(d_acq));
    mash11 #(.MOD_RESET(CAL_EN_RESET ? 5'd8 : N_RESET[24:20])) u_mash (
        .clk(div), .rst_n(rst_div_n), .n_int(d_n[24:20]),
        .n_frac(d_n[19:0]), .fixed(d_acq), .mod(mod)
    );
endmodule
