// Co-simulation top for the loop benches (bench code, not product logic).
// ngspice's d_cosim runs it in Icarus: one input vector, one output vector,
// bits in port order, most significant first.
//   BEH_TDC defined: the TDC and retime are behavioural (beh_tdc, beh_retime)
//                    and tdc_in/ckr_in are unused (the first, all-behavioural
//                    loop); else they come from the transistor blocks.
//   BEH_DIV defined: the divider is behavioural (beh_div), div_in unused.
// nstep rising asks for one APB write of STEP_DATA to STEP_ADDR: NFRAC = 20.0
// for the R10 step, or CTRL = loop enable to close a loop started open.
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
    parameter logic        LOOP_EN_RESET = 1'b1,
    parameter logic [5:0]  STEP_ADDR   = 6'h00   // NFRAC (rtl/regs.sv); CTRL is 6'h14
) (
    input  logic             ref_clk,
    input  logic             dco,
    input  logic             ckr_in,
    input  logic             div_in,
    input  logic             pclk,
    input  logic             rst_n,
    input  logic             nstep,
    input  logic [TDC_N-1:0] tdc_in,
    output logic             en,
    output logic [1:0]       hdr,
    output logic [3:0]       band,
    output logic [7:0]       fine,
    output logic [1:0]       dith,
    output logic [4:0]       mod,
    output logic             lock,
    output logic             lol,
    output logic             ckr,
    output logic             div
);
    logic [TDC_N-1:0] tdc_q;
    logic [31:0] prdata;
    logic        pready;

`ifdef BEH_TDC
    beh_tdc #(.N(TDC_N), .TAU_NS(TAU_NS)) u_tdc (.ref_clk(ref_clk), .dco(dco), .q(tdc_q));
    beh_retime u_rt (.d(ref_clk), .clk(dco), .q(ckr));
`else
    assign tdc_q = tdc_in;
    assign ckr   = ckr_in;
`endif
`ifdef BEH_DIV
    beh_div #(.READ_BEFORE(DIV_READ)) u_div (.in(dco), .mod(mod), .out(div));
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
        .LOOP_EN_RESET(LOOP_EN_RESET)
    ) u_ctrl (
        .ckr(ckr), .div(div), .pclk(pclk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(1'b1), .paddr(STEP_ADDR),
        .pwdata(STEP_DATA), .prdata(prdata), .pready(pready),
        .tdc_q(tdc_q), .en(en), .hdr(hdr), .band(band), .fine(fine),
        .dith(dith), .mod(mod), .lock(lock), .lol(lol)
    );
endmodule
