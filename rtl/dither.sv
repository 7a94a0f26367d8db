`timescale 1ns/1ps
// Reference dither d in {0..3} from a 15-bit PRBS (x^15 + x^14 + 1) on ckr.
// Held at 0 while en is low: the logic enables it while the loop is closed
// and the register bit DITH_EN (on by default) is set.
module dither (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    output logic [1:0] d,
    output logic [1:0] d_nx      // d's next value (the prediction reads it a cycle ahead)
);
    logic [14:0] lfsr;
    assign d_nx = en ? lfsr[1:0] : 2'd0;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr <= 15'h7FFF;
            d    <= 2'd0;
        end else begin
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            d    <= d_nx;
        end
    end
endmodule
