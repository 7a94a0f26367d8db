`timescale 1ns/1ps
// Reference dither d in {0..3} from a 15-bit PRBS (x^15 + x^14 + 1) on ckr.
// Held at 0 while en is low (the enable resets low in this issue).
module dither (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    output logic [1:0] d
);
    logic [14:0] lfsr;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr <= 15'h7FFF;
            d    <= 2'd0;
        end else begin
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            d    <= en ? lfsr[1:0] : 2'd0;
        end
    end
endmodule
