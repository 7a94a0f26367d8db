`timescale 1ns/1ps
// Olispan logic top (this issue: phase path, MASH, minimal registers).
// Clock domains:
//   ckr  - REF retimed by the DCO: TDC capture, phase error, PI, lock, dither
//   div  - divider output: MASH 1-1 and the modulus register
//   pclk - APB registers
// rst_n is asynchronous, active low; each domain releases through its own
// reset synchroniser, so ckr and div need not run during reset.
// Settings cross from pclk by toggle handshake (cdc_bundle), status returns
// by two-flop synchronisers. en = 1 and hdr/band come from the registers
// (reset values from the parameters), so the DCO and ckr run from reset.
// Latency: tdc_q is captured at the ckr rising edge after REF k; fine is
// registered at the next ckr rising edge from that word.
module olispan_ctrl #(
    parameter int          TDC_N         = 128,
    parameter logic [24:0] N_RESET       = 25'd20840448, // 19.875 (5.20)
    parameter logic [7:0]  FTUNE_RESET   = 8'd128,
    parameter logic [3:0]  BAND_RESET    = 4'd8,
    parameter logic [1:0]  HDR_RESET     = 2'd1,
    parameter logic [15:0] KINV_RESET    = 16'd32000,    // 125.0 (8.8)
    parameter logic        LOOP_EN_RESET = 1'b1,
    parameter logic        DITH_EN_RESET = 1'b0,
    parameter logic [19:0] G_RESET       = 20'd20972,    // 1/50 UI per tap (0.20)
    parameter logic [19:0] GD_RESET      = 20'd0         // dither step, UI (0.20)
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
    localparam int CW = 20 + 8 + 16 + 2;   // ckr bundle: nfrac, ftune_lock, kinv, ctrl

    // ---------------- resets ----------------
    logic rst_ckr_n, rst_div_n, rst_pclk_n;
    rst_sync u_rs_ckr  (.clk(ckr),  .rst_n(rst_n), .rst_n_sync(rst_ckr_n));
    rst_sync u_rs_div  (.clk(div),  .rst_n(rst_n), .rst_n_sync(rst_div_n));
    rst_sync u_rs_pclk (.clk(pclk), .rst_n(rst_n), .rst_n_sync(rst_pclk_n));

    // ---------------- pclk: registers ----------------
    logic [24:0] p_nfrac;
    logic [7:0]  p_ftune_lock;
    logic [15:0] p_kinv;
    logic [1:0]  p_ctrl;
    logic        lock_p, lol_p;

    regs #(
        .N_RESET(N_RESET), .FTUNE_RESET(FTUNE_RESET), .BAND_RESET(BAND_RESET),
        .HDR_RESET(HDR_RESET), .KINV_RESET(KINV_RESET),
        .DITH_EN_RESET(DITH_EN_RESET), .LOOP_EN_RESET(LOOP_EN_RESET)
    ) u_regs (
        .pclk(pclk), .rst_n(rst_pclk_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(prdata), .pready(pready),
        .lock_s(lock_p), .lol_s(lol_p),
        .nfrac(p_nfrac), .ftune_lock(p_ftune_lock), .band(band), .hdr(hdr),
        .kinv(p_kinv), .ctrl(p_ctrl)
    );

    assign en = 1'b1;

    sync2 #(.RESET_VAL(1'b0)) u_sy_lock (.clk(pclk), .rst_n(rst_pclk_n), .d(lock), .q(lock_p));
    sync2 #(.RESET_VAL(1'b1)) u_sy_lol  (.clk(pclk), .rst_n(rst_pclk_n), .d(lol),  .q(lol_p));

    // ---------------- crossings ----------------
    logic [CW-1:0] c_set;
    logic [24:0]   d_nfrac;

    cdc_bundle #(
        .W(CW),
        .RESET_VAL({N_RESET[19:0], FTUNE_RESET, KINV_RESET, LOOP_EN_RESET, DITH_EN_RESET})
    ) u_cdc_ckr (
        .src_clk(pclk), .src_rst_n(rst_pclk_n),
        .src_data({p_nfrac[19:0], p_ftune_lock, p_kinv, p_ctrl}),
        .dst_clk(ckr), .dst_rst_n(rst_ckr_n), .dst_data(c_set)
    );

    cdc_bundle #(.W(25), .RESET_VAL(N_RESET)) u_cdc_div (
        .src_clk(pclk), .src_rst_n(rst_pclk_n), .src_data(p_nfrac),
        .dst_clk(div), .dst_rst_n(rst_div_n), .dst_data(d_nfrac)
    );

    logic [19:0] c_nfrac;
    logic [7:0]  c_ftune_lock;
    logic [15:0] c_kinv;
    logic        c_loop_en, c_dith_en;
    assign {c_nfrac, c_ftune_lock, c_kinv, c_loop_en, c_dith_en} = c_set;

    // ---------------- ckr: phase path ----------------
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

    dither u_dith (.clk(ckr), .rst_n(rst_ckr_n), .en(c_dith_en), .d(dith));

    logic [EW-1:0] eps;
    logic          eps_ok;
    logic [PW-1:0] per;
    logic          per_ok;

    tdc_decode #(.TDC_N(TDC_N), .EW(EW), .PW(PW)) u_dec (
        .q(q_r), .eps(eps), .eps_ok(eps_ok), .per(per), .per_ok(per_ok)
    );

    logic [15:0] pbar;
    logic [19:0] g;
    logic        g_ok;
    gain_est #(.PW(PW), .G_RESET(G_RESET)) u_gain (
        .clk(ckr), .rst_n(rst_ckr_n), .per(per), .per_ok(per_ok),
        .g_own(1'b0), .g_wr(1'b0), .g_wdata(20'd0),   // the LMS takes g next issue
        .pbar(pbar), .g(g), .g_ok(g_ok)
    );

    logic [19:0] gd;
    always_ff @(posedge ckr or negedge rst_ckr_n) begin
        if (!rst_ckr_n) gd <= GD_RESET;   // the LMS owns gd next issue
        else            gd <= gd;
    end

    logic signed [19:0] phi_e;
    logic               phi_ok;
    logic [19:0]        r_acc, c_pred;
    phase_error #(.EW(EW)) u_pe (
        .clk(ckr), .rst_n(rst_ckr_n), .nfrac(c_nfrac), .eps(eps), .eps_ok(eps_ok),
        .g(g), .gd(gd), .d(d_app), .phi_e(phi_e), .phi_ok(phi_ok), .r_acc(r_acc),
        .c_pred(c_pred)
    );

    logic [7:0]         ftune;
    logic signed [31:0] integ;
    // the loop closes only once g is measured from the TDC's words (F1):
    // no preset g reaches the filter
    logic loop_on;
    assign loop_on = c_loop_en & g_ok;
    pi_filter #(.FTUNE_RESET(FTUNE_RESET), .KINV_RESET(KINV_RESET)) u_pi (
        .clk(ckr), .rst_n(rst_ckr_n), .phi_e(phi_e), .phi_ok(phi_ok),
        .loop_en(loop_on), .ftune_lock(c_ftune_lock), .kinv(c_kinv),
        .ftune(ftune), .integ(integ)
    );
    assign fine = ~ftune;

    // the lock detector reads phi_e one cycle late (off the timing path)
    logic signed [19:0] phi_l;
    logic               phi_l_ok;
    always_ff @(posedge ckr or negedge rst_ckr_n) begin
        if (!rst_ckr_n) begin
            phi_l    <= 20'sd0;
            phi_l_ok <= 1'b0;
        end else begin
            phi_l    <= phi_e;
            phi_l_ok <= phi_ok & loop_on;   // an open loop is never locked
        end
    end

    lock_detect u_lock (
        .clk(ckr), .rst_n(rst_ckr_n), .phi_e(phi_l), .phi_ok(phi_l_ok),
        .lock(lock), .lol(lol)
    );

    // ---------------- div: MASH and modulus ----------------
    mash11 #(.MOD_RESET(N_RESET[24:20])) u_mash (
        .clk(div), .rst_n(rst_div_n), .n_int(d_nfrac[24:20]),
        .n_frac(d_nfrac[19:0]), .mod(mod)
    );
endmodule
