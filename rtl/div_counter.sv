`timescale 1ns/1ps
// Divider edges counted in div and read in ckr (Olispan architecture, loss of
// lock; acquisition's frequency reading). A 10-bit Gray counter steps on
// each div rising edge; ckr samples it through two flops a bit (one bit
// changes an edge, so a sample is the count before or after that edge) and
// converts it to binary. cnt is the count two to three ckr cycles ago; the
// readers use differences over windows, so the fixed delay drops out.
module div_counter #(
    parameter int W = 10
) (
    input  logic         div,
    input  logic         rst_div_n,
    input  logic         ckr,
    input  logic         rst_ckr_n,
    output logic [W-1:0] cnt        // binary, ckr domain
);
    logic [W-1:0] bin_d, gray_d;
    always_ff @(posedge div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            bin_d  <= '0;
            gray_d <= '0;
        end else begin
            bin_d  <= bin_d + 1'b1;
            gray_d <= (bin_d + 1'b1) ^ ((bin_d + 1'b1) >> 1);
        end
    end

    logic [W-1:0] g1, g2;
    always_ff @(posedge ckr or negedge rst_ckr_n) begin
        if (!rst_ckr_n) begin
            g1  <= '0;
            g2  <= '0;
            cnt <= '0;
        end else begin
            g1 <= gray_d;
            g2 <= g1;
            for (int i = 0; i < W; i++) cnt[i] <= ^(g2 >> i);
        end
    end
endmodule
