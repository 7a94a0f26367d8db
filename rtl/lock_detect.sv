`timescale 1ns/1ps
// Simple lock indicator on ckr (the full loss-of-lock rules come later):
// lock rises after |phi_e| < 1/16 UI for 16 consecutive cycles and falls
// when |phi_e| > 1/8 UI in 8 of the last 16 cycles; lol = ~lock. Sixteen
// cycles, the loss rule's own window, are about six of the loop's time
// constants (3.1 MHz bandwidth: ~51 ns, 2.6 reference cycles), so a phase
// still swinging through the window does not raise lock.
// A cycle without a valid phase error counts as neither is_small nor is_large.
module lock_detect (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [19:0] phi_e,   // Q0.20 UI
    input  logic               phi_ok,
    output logic               lock,
    output logic               lol
);
    localparam logic signed [19:0] SIXTEENTH = 20'sd65536;   // 1/16 UI
    localparam logic signed [19:0] EIGHTH    = 20'sd131072;  // 1/8 UI

    logic        is_small, is_large;
    logic [4:0]  run;
    logic [15:0] hist;
    logic [4:0]  nbig;

    always_comb begin
        is_small = phi_ok && (phi_e < SIXTEENTH) && (phi_e > -SIXTEENTH);
        is_large = phi_ok && ((phi_e > EIGHTH) || (phi_e < -EIGHTH));
        nbig  = 5'd0;
        for (int i = 0; i < 16; i++) nbig = nbig + {4'd0, hist[i]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock <= 1'b0;
            run  <= 5'd0;
            hist <= 16'd0;
        end else begin
            hist <= {hist[14:0], is_large};
            if (!lock) begin
                run <= is_small ? ((run == 5'd16) ? run : run + 5'd1) : 5'd0;
                if (is_small && run == 5'd15) lock <= 1'b1;
            end else begin
                run <= 5'd0;
                if (nbig >= 5'd8) begin
                    lock <= 1'b0;
                    hist <= 16'd0;
                end
            end
        end
    end

    assign lol = ~lock;
endmodule
