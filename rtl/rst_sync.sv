`timescale 1ns/1ps
// Reset synchroniser: asynchronous assertion, release synchronised to clk.
// The domain's clock may be absent during reset (ckr, div): the output is
// held low by rst_n alone and rises two clk edges after rst_n has risen.
module rst_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_sync
);
    logic s1;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1         <= 1'b0;
            rst_n_sync <= 1'b0;
        end else begin
            s1         <= 1'b1;
            rst_n_sync <= s1;
        end
    end
endmodule
