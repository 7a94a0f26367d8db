`timescale 1ns/1ps
// Reset test: olispan_ctrl held in reset with every input X-free and all
// clocks running, then reset released asynchronously to every clock.
// unknown_outputs counts outputs that showed an x or z bit while held in
// reset or at any 5 ns sample during the 2 us after release (plus an APB
// read of STATUS that returns x).
module tb_reset;
    localparam int TDC_N = 128;
    logic ckr = 1'b0, div = 1'b0, pclk = 1'b0, rst_n;
    logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = 6'd0;
    logic [31:0] pwdata = 32'd0;
    logic [TDC_N-1:0] tdc_q = '0;
    wire  [31:0] prdata;
    wire  pready, en, lock, lol;
    wire  [1:0] hdr, dith;
    wire  [3:0] band;
    wire  [7:0] fine;
    wire  [4:0] mod;

    olispan_ctrl #(.TDC_N(TDC_N)) u_dut (
        .ckr(ckr), .div(div), .pclk(pclk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
        .pwdata(pwdata), .prdata(prdata), .pready(pready),
        .tdc_q(tdc_q), .en(en), .hdr(hdr), .band(band), .fine(fine),
        .dith(dith), .mod(mod), .lock(lock), .lol(lol)
    );

    always #10.0   ckr  = ~ckr;     // 50 MHz
    always #9.937  div  = ~div;     // about 50 MHz, floating against ckr
    always #12.5   pclk = ~pclk;    // 40 MHz

    // a TDC word that moves: a 50-tap period sliding by 3 taps a cycle
    int ph = 0;
    always @(negedge ckr) begin
        ph = (ph + 3) % 50;
        for (int i = 0; i < TDC_N; i++) tdc_q[i] <= (((i + ph) % 50) < 25);
    end

    // one flag an output, set when any bit is x or z at a sample point
    logic [9:0] seen;
    function automatic logic [9:0] unknown_now();
        return {$isunknown(prdata), $isunknown(pready), $isunknown(en),
                $isunknown(hdr), $isunknown(band), $isunknown(fine),
                $isunknown(dith), $isunknown(mod), $isunknown(lock),
                $isunknown(lol)};
    endfunction

    int n_in, n_all, n_read;
    logic [31:0] rd;
    initial begin
        rst_n = 1'b0;
        seen  = '0;
        #503.3;
        seen  = unknown_now();            // held in reset, clocks running
        n_in  = $countones(seen);
        rst_n = 1'b1;                     // asynchronous release
        repeat (400) begin                // 2 us after release, every 5 ns
            #5.0;
            seen = seen | unknown_now();
        end
        // an APB read of STATUS must return known data too
        @(posedge pclk); #1; psel = 1'b1; paddr = 6'h18;
        @(posedge pclk); #1; penable = 1'b1;
        @(posedge pclk); rd = prdata; #1; psel = 1'b0; penable = 1'b0;
        n_read = $isunknown(rd) ? 1 : 0;
        n_all  = $countones(seen);
        $display("unknown_outputs_in_reset = %0d", n_in);
        $display("unknown_status_read = %0d", n_read);
        $display("en = %0d  hdr = %0d  band = %0d  fine = %0d  mod = %0d  lock = %0d  lol = %0d",
                 en, hdr, band, fine, mod, lock, lol);
        // outputs with an x or z bit in reset or at any sample after release
        $display("unknown_outputs = %0d", n_all + n_read);
        $finish;
    end
endmodule
