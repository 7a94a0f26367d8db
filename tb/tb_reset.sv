`timescale 1ns/1ps
// Reset test of olispan_ctrl (the RTL's defaults: acquisition from reset,
// dither and LMS on), every input X-free, reset released asynchronously to
// every clock, in two phases:
//   1  all clocks running while held in reset; samples for 2 us after the
//      release;
//   2  reset again with ckr and div absent (held at 0) in reset and for 1 us
//      after the release (pclk running; CTRL.SSC_EN written meanwhile, so
//      the triangles start with their clocks), then ckr and div start;
//      samples over the absence and for 2 us after the start.
// unknown_outputs counts, over both phases, outputs that showed an x or z bit
// while held in reset or at any 5 ns sample, plus each APB read of every
// register (0x00..0x2C, after each phase) that returned an x or z bit, plus
// the internal state named below (sequencer state, eps/per, g, g_meas, gd, R,
// phi_e, loop_on, the lock rule's phase flag) with an x or z bit at a sample
// after the domain's clock has run: the modules behind the registers
// (sequencer, LMS, triangle, lock detector, divider counter) are covered
// through their registers and these.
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

    logic clk_on = 1'b1;            // ckr and div run (phase 2 holds them at 0)
    always #10.0   ckr  = clk_on & ~ckr;     // 50 MHz
    always #9.937  div  = clk_on & ~div;     // about 50 MHz, floating against ckr
    always #12.5   pclk = ~pclk;             // 40 MHz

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
    // internal state, judged once ckr has run
    logic [9:0] seen_int;
    function automatic logic [9:0] unknown_int();
        return {$isunknown(u_dut.u_seq.st), $isunknown(u_dut.eps), $isunknown(u_dut.per),
                $isunknown(u_dut.g), $isunknown(u_dut.g_meas), $isunknown(u_dut.gd),
                $isunknown(u_dut.r_acc), $isunknown(u_dut.phi_e), $isunknown(u_dut.loop_on),
                $isunknown(u_dut.u_lock.phase_ok)};
    endfunction

    task automatic apb_read(input logic [5:0] a, output logic [31:0] d);
        @(posedge pclk); #1; psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
        @(posedge pclk); #1; penable = 1'b1;
        @(posedge pclk); d = prdata; #1; psel = 1'b0; penable = 1'b0;
    endtask
    task automatic apb_write(input logic [5:0] a, input logic [31:0] d);
        @(posedge pclk); #1; psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
        @(posedge pclk); #1; penable = 1'b1;
        @(posedge pclk); #1; psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask
    // every register read once: the number of reads with an x or z bit
    task automatic read_all(output int n);
        logic [31:0] rd;
        n = 0;
        for (int a = 0; a <= 11; a++) begin
            apb_read(6'(a * 4), rd);
            if ($isunknown(rd)) begin
                n = n + 1;
                $display("  register 0x%02h reads %h", a * 4, rd);
            end
        end
    endtask
    task automatic show(input string tag);
        $display("%s: en = %0d  hdr = %0d  band = %0d  fine = %0d  mod = %0d  dith = %0d  lock = %0d  lol = %0d",
                 tag, en, hdr, band, fine, mod, dith, lock, lol);
    endtask

    int n_in1, n_all1, n_rd1, n_int1, n_in2, n_all2, n_rd2, n_int2;
    initial begin
        // ---- phase 1: clocks running in reset
        rst_n = 1'b0;
        seen = '0; seen_int = '0;
        #503.3;
        seen  = unknown_now();            // held in reset, clocks running
        n_in1 = $countones(seen);
        rst_n = 1'b1;                     // asynchronous release
        repeat (400) begin                // 2 us after release, every 5 ns
            #5.0;
            seen = seen | unknown_now();
            seen_int = seen_int | unknown_int();
        end
        read_all(n_rd1);
        n_all1 = $countones(seen);
        n_int1 = $countones(seen_int);
        show("phase1");
        // ---- phase 2: ckr and div absent in reset and for 1 us after release
        clk_on = 1'b0;                    // both at 0 within 10 ns
        #27.1;
        rst_n = 1'b0;
        seen = '0; seen_int = '0;
        #503.3;
        seen  = unknown_now();            // held in reset, ckr and div at 0
        n_in2 = $countones(seen);
        rst_n = 1'b1;
        fork
            apb_write(6'h14, 32'h1F);     // CTRL: SSC_EN on with the defaults
            repeat (200) begin            // 1 us without ckr and div
                #5.0;
                seen = seen | unknown_now();
            end
        join
        clk_on = 1'b1;                    // ckr and div start
        repeat (400) begin                // 2 us after the start
            #5.0;
            seen = seen | unknown_now();
            seen_int = seen_int | unknown_int();
        end
        read_all(n_rd2);
        n_all2 = $countones(seen);
        n_int2 = $countones(seen_int);
        show("phase2");
        $display("unknown_outputs_in_reset = %0d", n_in1);
        $display("unknown_outputs_in_reset_no_ckr = %0d", n_in2);
        $display("unknown_register_reads = %0d", n_rd1 + n_rd2);
        $display("unknown_internal = %0d", n_int1 + n_int2);
        $display("unknown_outputs_clocks_running = %0d", n_all1 + n_rd1 + n_int1);
        $display("unknown_outputs_ckr_absent = %0d", n_all2 + n_rd2 + n_int2);
        // outputs with an x or z bit in reset or at any sample after release,
        // register reads and internal state, both phases
        $display("unknown_outputs = %0d", n_all1 + n_rd1 + n_int1 + n_all2 + n_rd2 + n_int2);
        $finish;
    end
endmodule
