// Co-simulation top for the loop benches (bench code, not product logic).
// ngspice's d_cosim runs it in Icarus: one input vector, one output vector,
// bits in port order, most significant first.
//   BEH_TDC defined: the TDC and retime are behavioural (beh_tdc, beh_retime)
//                    and tdc_in/ckr_in are unused (the first, all-behavioural
//                    loop); else they come from the transistor blocks.
//   BEH_DIV defined: the divider is behavioural (beh_div), div_in unused.
// nstep rising asks for one APB write of STEP_DATA to STEP_ADDR: NFRAC for
// the frequency step, or CTRL = loop enable to close a loop started open.
// The TDC word crosses in four 32-bit ports, tdc_w3..tdc_w0 (bits 127..0,
// unused bits tied low in the deck): ngspice's Icarus link keeps each port's
// value in one 32-bit word and garbles a wider one (design review F1).
// closed (bench only) is the logic's loop_on: the T deck ends ten cycles
// after it rises. settled (bench only) rises after 16 cycles with the
// logic's phase error within 1/8 UI: run S ends 1 us after it rises. The
// logic's lock needs a right div-edge count over 256 reference cycles (5.1
// us, past S's cap), and the detector's own phase rule (1/16 UI) can wait
// on the TDC's INL; S is judged from DCO edges, never from either.
// The logic runs from the bench's presets: CAL_EN_RESET = 0 (the codes and
// kinv of the registers, no acquisition) and DITH_EN_RESET = 0 (refbuf's
// dither off), as the runs are placed; the LMS is on, as in the product.
// Bench checks, printed to ngspice's log for the loop script:
//   XCHECK  a logic input is x or z after the first REF edge (the run fails);
// and a trace, one line a ckr edge, of what the logic sees and computes
// (TRACE file in the run folder): time, REF count, eps, per, g, g_ok, R,
// phi_e, phi_ok, ftune, loop on, lock, mod.
`timescale 1ns/1fs
module loop_top #(
    parameter int          TDC_N       = 128,
    parameter real         TAU_NS      = 0.020,
    parameter logic [24:0] N_RESET     = 25'd20840448,  // 19.875 in 5.20
    parameter logic [31:0] STEP_DATA   = 32'd20971520,  // NFRAC = 20.0
    parameter logic [7:0]  FTUNE_RESET = 8'd128,
    parameter logic [3:0]  BAND_RESET  = 4'd8,
    parameter logic [1:0]  HDR_RESET   = 2'd1,
    parameter logic [15:0] KINV_RESET  = 16'd32000,     // 125.0 LSB/UI in 8.8
    parameter int          DIV_READ    = 3,
    parameter real         DIV_TCQ_NS  = 0.15,   // the transistor divider's delay, fitted at the corner
    parameter int          DIV_HIGH    = 2,      // out high for 2 input periods (spice/divider.spice)
    parameter logic        LOOP_EN_RESET = 1'b1,
    parameter logic        CAL_EN_RESET  = 1'b0,
    parameter logic        DITH_EN_RESET = 1'b0,
    parameter logic [5:0]  STEP_ADDR   = 6'h00,  // NFRAC (rtl/regs.sv); CTRL is 6'h14
    parameter              TRACE       = "trace.txt"
) (
    input  logic             ref_clk,
    input  logic             dco,
    input  logic             ckr_in,
    input  logic             div_in,
    input  logic             pclk,
    input  logic             rst_n,
    input  logic             nstep,
    input  logic [31:0]      tdc_w3,
    input  logic [31:0]      tdc_w2,
    input  logic [31:0]      tdc_w1,
    input  logic [31:0]      tdc_w0,
    output logic             en,
    output logic [1:0]       hdr,
    output logic [3:0]       band,
    output logic [7:0]       fine,
    output logic [1:0]       dith,
    output logic [4:0]       mod,
    output logic             lock,
    output logic             lol,
    output logic             ckr,
    output logic             div,
    output logic             closed,   // bench only: the logic's loop_on, for the T deck's end
    output logic             settled   // bench only: S's end, 16 cycles within 1/8 UI
);
    logic [TDC_N-1:0] tdc_q;
    logic [127:0]     tdc_in;
    logic [31:0] prdata;
    logic        pready;
    assign tdc_in = {tdc_w3, tdc_w2, tdc_w1, tdc_w0};

`ifdef BEH_TDC
    beh_tdc #(.N(TDC_N), .TAU_NS(TAU_NS)) u_tdc (.ref_clk(ref_clk), .dco(dco), .q(tdc_q));
    beh_retime u_rt (.d(ref_clk), .clk(dco), .q(ckr));
`else
    assign tdc_q = tdc_in[TDC_N-1:0];
    assign ckr   = ckr_in;
`endif
`ifdef BEH_DIV
    beh_div #(.READ_BEFORE(DIV_READ), .HIGH(DIV_HIGH), .TCQ_NS(DIV_TCQ_NS)) u_div (.in(dco), .mod(mod), .out(div));
`else
    assign div = div_in;
`endif

    // APB master: one write of NFRAC after nstep rises.
    logic [2:0] ns_sync;
    logic       psel, penable;
    always_ff @(posedge pclk or negedge rst_n)
        if (!rst_n) begin
            ns_sync <= '0; psel <= 1'b0; penable <= 1'b0;
        end else begin
            ns_sync <= {ns_sync[1:0], nstep};
            if (ns_sync[1] && !ns_sync[2]) psel <= 1'b1;
            else if (psel && !penable) penable <= 1'b1;
            else if (psel && penable && pready) begin psel <= 1'b0; penable <= 1'b0; end
        end

    olispan_ctrl #(
        .TDC_N(TDC_N), .N_RESET(N_RESET), .FTUNE_RESET(FTUNE_RESET),
        .BAND_RESET(BAND_RESET), .HDR_RESET(HDR_RESET), .KINV_RESET(KINV_RESET),
        .LOOP_EN_RESET(LOOP_EN_RESET), .CAL_EN_RESET(CAL_EN_RESET), .DITH_EN_RESET(DITH_EN_RESET)
    ) u_ctrl (
        .ckr(ckr), .div(div), .pclk(pclk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(1'b1), .paddr(STEP_ADDR),
        .pwdata(STEP_DATA), .prdata(prdata), .pready(pready),
        .tdc_q(tdc_q), .en(en), .hdr(hdr), .band(band), .fine(fine),
        .dith(dith), .mod(mod), .lock(lock), .lol(lol)
    );

    // ---- bench checks and trace (not product logic) ----
    assign closed = u_ctrl.loop_on;
    // S's end: 16 cycles within 1/8 UI once the loop is on
    localparam logic signed [19:0] EIGHTH = 20'sd131072;
    logic [4:0] run8 = '0;
    always @(posedge ckr)
        if (!u_ctrl.loop_on || !u_ctrl.phi_ok || u_ctrl.phi_e >= EIGHTH || u_ctrl.phi_e <= -EIGHTH) run8 <= '0;
        else if (run8 != 5'd16) run8 <= run8 + 5'd1;
    assign settled = (run8 == 5'd16);
    integer fd, nref = 0, nx = 0;
    initial fd = $fopen(TRACE, "w");
    always @(posedge ref_clk) nref = nref + 1;
    wire in_x;
`ifdef BEH_TDC
    assign in_x = $isunknown({ref_clk, dco, pclk, rst_n, nstep})
`else
    assign in_x = $isunknown({ref_clk, dco, ckr_in, pclk, rst_n, nstep, tdc_in[TDC_N-1:0]})
`endif
`ifndef BEH_DIV
                  | $isunknown(div_in)
`endif
                  ;
    always @(posedge ckr or posedge div or posedge ref_clk) begin
        if (nref > 0 && in_x !== 1'b0) begin
            nx = nx + 1;
            if (nx <= 5) $display("XCHECK %0.3f ns: a logic input is x or z (ref %b dco %b ckr %b div %b pclk %b rst_n %b nstep %b tdc %b)",
                                  $realtime, ref_clk, dco, ckr_in, div_in, pclk, rst_n, nstep, tdc_q);
        end
    end
    always @(posedge ckr) begin
        $fdisplay(fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                  $realtime * 1000.0, nref, u_ctrl.eps, u_ctrl.eps_ok, u_ctrl.per,
                  u_ctrl.per_ok, u_ctrl.g, u_ctrl.g_ok, u_ctrl.r_acc, u_ctrl.phi_e,
                  u_ctrl.phi_ok, u_ctrl.ftune, u_ctrl.loop_on, lock);
        $fflush(fd);
    end
endmodule
