`timescale 1ns/1ps
// APB register block (pclk domain); the map is docs/registers.md.
// Byte addresses (paddr[5:0], word aligned):
//   0x00 NFRAC      [24:0]  N_c, unsigned 5.20; a write outside 15.92..20
//                           (16693330..20971520) is refused: NFRAC keeps its
//                           value and STATUS.NERR is set              rw
//   0x04 FTUNE_LOCK [7:0]   manual tuning word (ftune = ~fine)        rw
//   0x08 BAND       [3:0]   manual band, DCO polarity                 rw
//   0x0C HDR        [1:0]   manual header legs                        rw
//   0x10 KINV       [15:0]  manual f_ref/Kdco-hat, 8.8 LSB per UI     rw
//   0x14 CTRL       bit0 DITH_EN, bit1 LOOP_EN, bit2 CAL_EN, bit3 SSC_EN,
//                   bit4 LMS_EN, bit5 PD; bit8 RECAL (write 1: acquire
//                   again; reads 0)                                   rw
//   0x18 STATUS     bit0 LOCK, bit1 LOL, bit2 CKR_STOP, bit3 CAL_FAIL,
//                   bit4 NERR (sticky), bit5 LOL_EVT (sticky), bit6 TRACK,
//                   [10:8] CAUSE, [15:12] STATE, [18:16] LOSS_CAUSE;
//                   writing 1 to bit 4 or 5 clears it; LOCK is the
//                   synchronised ckr lock held low while CKR_STOP is set
//                   (a stopped ckr freezes its lock high), as the lock pin,
//                   and LOL_EVT records its falls                     r/w1c
//   0x1C CODES      [1:0] hdr, [7:4] band, [15:8] fine (DCO polarity) ro
//   0x20 KINV_MEAS  [15:0]  Kdco-hat from acquisition, 8.8 LSB per UI ro
//   0x24 G          [19:0]  TDC step g in use, Q0.20 UI per tap       ro
//   0x28 GD         [19:0]  dither step gd, Q0.20 UI                  ro
//   0x2C NREAD      [25:0]  last frequency reading, N in Q6.20        ro
// Writes take effect in the access phase (psel & penable & pwrite); pready
// is always high; prdata is 0 unless a read is selected.
module regs #(
    parameter logic [24:0] N_RESET       = 25'd20840448, // 19.875
    parameter logic [7:0]  FTUNE_RESET   = 8'd128,
    parameter logic [3:0]  BAND_RESET    = 4'd8,
    parameter logic [1:0]  HDR_RESET     = 2'd1,
    parameter logic [15:0] KINV_RESET    = 16'd32000,    // 125.0
    parameter logic [5:0]  CTRL_RESET    = 6'b010111     // PD 0, LMS 1, SSC 0, CAL 1, LOOP 1, DITH 1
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
    input  logic        ckr_stop,
    // status from ckr, through a handshake bundle (olispan_ctrl)
    input  logic [25:0] st_nread,
    input  logic [19:0] st_g,
    input  logic [19:0] st_gd,
    input  logic [15:0] st_kinv,
    input  logic [13:0] st_codes,    // {fine, band, hdr}
    input  logic [3:0]  st_state,
    input  logic [2:0]  st_cause,
    input  logic [2:0]  st_loss,
    input  logic        st_fail,
    input  logic        st_track,
    output logic [24:0] nfrac,
    output logic [7:0]  ftune_lock,
    output logic [3:0]  band,
    output logic [1:0]  hdr,
    output logic [15:0] kinv,
    output logic [5:0]  ctrl,
    output logic        recal_t      // toggles on each RECAL write
);
    localparam logic [24:0] N_MIN = 25'd16693330;   // 15.92 (rounded up)
    localparam logic [24:0] N_MAX = 25'd20971520;   // 20.0

    logic wr, nerr, lol_evt, lock_d, lock_v;

    assign lock_v = lock_s & ~ckr_stop;   // as the lock pin (olispan_ctrl)

    assign wr     = psel & penable & pwrite;
    assign pready = 1'b1;

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            nfrac      <= N_RESET;
            ftune_lock <= FTUNE_RESET;
            band       <= BAND_RESET;
            hdr        <= HDR_RESET;
            kinv       <= KINV_RESET;
            ctrl       <= CTRL_RESET;
            recal_t    <= 1'b0;
            nerr       <= 1'b0;
            lol_evt    <= 1'b0;
            lock_d     <= 1'b0;
        end else begin
            lock_d <= lock_v;
            if (lock_d && !lock_v) lol_evt <= 1'b1;
            if (wr) begin
                case (paddr[5:2])
                    4'd0: if (pwdata[31:25] == 7'd0 && pwdata[24:0] >= N_MIN && pwdata[24:0] <= N_MAX)
                              nfrac <= pwdata[24:0];
                          else
                              nerr <= 1'b1;
                    4'd1: ftune_lock <= pwdata[7:0];
                    4'd2: band       <= pwdata[3:0];
                    4'd3: hdr        <= pwdata[1:0];
                    4'd4: kinv       <= pwdata[15:0];
                    4'd5: begin
                        ctrl <= pwdata[5:0];
                        if (pwdata[8]) recal_t <= ~recal_t;
                    end
                    4'd6: begin
                        if (pwdata[4]) nerr    <= 1'b0;
                        if (pwdata[5]) lol_evt <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        prdata = 32'd0;
        if (psel && !pwrite) begin
            case (paddr[5:2])
                4'd0:  prdata = {7'd0, nfrac};
                4'd1:  prdata = {24'd0, ftune_lock};
                4'd2:  prdata = {28'd0, band};
                4'd3:  prdata = {30'd0, hdr};
                4'd4:  prdata = {16'd0, kinv};
                4'd5:  prdata = {26'd0, ctrl};
                4'd6:  prdata = {13'd0, st_loss, st_state, 1'b0, st_cause, 1'b0, st_track,
                                 lol_evt, nerr, st_fail, ckr_stop, ~lock_v, lock_v};
                4'd7:  prdata = {16'd0, st_codes[13:6], st_codes[5:2], 2'd0, st_codes[1:0]};
                4'd8:  prdata = {16'd0, st_kinv};
                4'd9:  prdata = {12'd0, st_g};
                4'd10: prdata = {12'd0, st_gd};
                4'd11: prdata = {6'd0, st_nread};
                default: prdata = 32'd0;
            endcase
        end
    end
endmodule
