`timescale 1ns/1ps
// MASH 1-1 on frac(N) and the modulus register, both on div's rising edge
// (design review R3). mod = int(N) + c, c = c1 + c2 - c2[n-1] in {-1..2};
// mod is a flop, so it changes just after each div rising edge and is
// steady long before the divider reads it late in the following count.
module mash11 #(
    parameter logic [4:0] MOD_RESET = 5'd19
) (
    input  logic        clk,       // div
    input  logic        rst_n,
    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,
    output logic [4:0]  mod
);
    logic [19:0] acc1, acc2;
    logic        c2_prev;
    logic [20:0] a1, a2;
    logic signed [6:0] m_next;

    always_comb begin
        a1 = {1'b0, acc1} + {1'b0, n_frac};
        a2 = {1'b0, acc2} + {1'b0, a1[19:0]};
        m_next = $signed({2'b00, n_int}) + $signed({6'd0, a1[20]})
               + $signed({6'd0, a2[20]}) - $signed({6'd0, c2_prev});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1    <= 20'd0;
            acc2    <= 20'd0;
            c2_prev <= 1'b0;
            mod     <= MOD_RESET;
        end else begin
            acc1    <= a1[19:0];
            acc2    <= a2[19:0];
            c2_prev <= a2[20];
            if (m_next > 7'sd31)     mod <= 5'd31;
            else if (m_next < 7'sd0) mod <= 5'd0;
            else                     mod <= m_next[4:0];
        end
    end
endmodule
