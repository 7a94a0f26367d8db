`timescale 1ns/1ps
// Minimal APB register block (pclk domain; the full map comes later).
// Byte addresses (paddr[5:0], word aligned):
//   0x00 NFRAC      [24:0]  N, unsigned 5.20           rw
//   0x04 FTUNE_LOCK [7:0]   tuning word preset         rw
//   0x08 BAND       [3:0]   coarse band, DCO polarity  rw
//   0x0C HDR        [1:0]   header legs                rw
//   0x10 KINV       [15:0]  f_ref/Kdco-hat, 8.8 LSB/UI rw
//   0x14 CTRL       [1:0]   bit0 dither enable, bit1 loop enable  rw
//   0x18 STATUS     [1:0]   bit0 lock, bit1 lol        ro
// Writes take effect in the access phase (psel & penable & pwrite); pready
// is always high; prdata is 0 unless a read is selected.
module regs #(
    parameter logic [24:0] N_RESET       = 25'd20840448, // 19.875
    parameter logic [7:0]  FTUNE_RESET   = 8'd128,
    parameter logic [3:0]  BAND_RESET    = 4'd8,
    parameter logic [1:0]  HDR_RESET     = 2'd1,
    parameter logic [15:0] KINV_RESET    = 16'd32000,    // 125.0
    parameter logic        DITH_EN_RESET = 1'b0,
    parameter logic        LOOP_EN_RESET = 1'b1
) (
    input  logic        pclk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    input  logic        lock_s,
    input  logic        lol_s,
    output logic [24:0] nfrac,
    output logic [7:0]  ftune_lock,
    output logic [3:0]  band,
    output logic [1:0]  hdr,
    output logic [15:0] kinv,
    output logic [1:0]  ctrl
);
    logic wr;
    assign wr     = psel & penable & pwrite;
    assign pready = 1'b1;

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            nfrac      <= N_RESET;
            ftune_lock <= FTUNE_RESET;
            band       <= BAND_RESET;
            hdr        <= HDR_RESET;
            kinv       <= KINV_RESET;
            ctrl       <= {LOOP_EN_RESET, DITH_EN_RESET};
        end else if (wr) begin
            case (paddr[5:2])
                4'd0: nfrac      <= pwdata[24:0];
                4'd1: ftune_lock <= pwdata[7:0];
                4'd2: band       <= pwdata[3:0];
                4'd3: hdr        <= pwdata[1:0];
                4'd4: kinv       <= pwdata[15:0];
                4'd5: ctrl       <= pwdata[1:0];
                default: ;
            endcase
        end
    end

    always_comb begin
        prdata = 32'd0;
        if (psel && !pwrite) begin
            case (paddr[5:2])
                4'd0: prdata = {7'd0, nfrac};
                4'd1: prdata = {24'd0, ftune_lock};
                4'd2: prdata = {28'd0, band};
                4'd3: prdata = {30'd0, hdr};
                4'd4: prdata = {16'd0, kinv};
                4'd5: prdata = {30'd0, ctrl};
                4'd6: prdata = {30'd0, lol_s, lock_s};
                default: prdata = 32'd0;
            endcase
        end
    end
endmodule
