`timescale 1ns/1ps
// MASH 1-1 on frac(N) and the modulus register, both on div's rising edge
// (design review R3). mod = int(N) + c, c in {-1..2} (below);
// mod is a flop, so it changes just after each div rising edge and is
// steady long before the divider reads it late in the following count.
// fixed (acquisition's frequency readings, synchronised into div) sets the
// modulus to 8 (the readings' M) and holds the accumulators: while it is
// high the divider runs at up to 1.12 GHz / 8, and only the modulus
// register's select and the div-edge counter must keep up (make sta times
// the rest at two div cycles).
module mash11 #(
    parameter logic [4:0] MOD_RESET = 5'd19
) (
    input  logic        clk,       // div
    input  logic        rst_n,
    input  logic [4:0]  n_int,
    input  logic [19:0] n_frac,
    input  logic        fixed,
    output logic [4:0]  mod
);
    logic [19:0] acc1, acc2;
    logic [20:0] a1, a2;
    logic signed [6:0] m_next;

    // Pipelined: the second stage integrates the first's residue a cycle
    // late (acc1, a register, not a1), and the output is formed a cycle
    // later from registered carries:
    //   mod (set at div edge n+1) = n_int[n-1] + c1[n-1] + c2[n] - c2[n-1]
    // (c2 from the residue e1[n-1]), = N[n-1] - (1 - z^-1)^2 e2:
    // the MASH 1-1's noise transfer, two div cycles of delay in N, and no
    // adder in series with another on any path.
    logic        c1_d, c1_dd, c2_d, c2_dd;
    logic [4:0]  ni_d, ni_dd;
    always_comb begin
        a1 = {1'b0, acc1} + {1'b0, n_frac};
        a2 = {1'b0, acc2} + {1'b0, acc1};
        m_next = $signed({2'b00, ni_dd}) + $signed({6'd0, c1_dd})
               + $signed({6'd0, c2_d}) - $signed({6'd0, c2_dd});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1  <= 20'd0;
            acc2  <= 20'd0;
            c1_d  <= 1'b0;
            c1_dd <= 1'b0;
            c2_d  <= 1'b0;
            c2_dd <= 1'b0;
            ni_d  <= MOD_RESET;
            ni_dd <= MOD_RESET;
            mod   <= MOD_RESET;
        end else if (fixed) begin
            mod   <= 5'd8;
        end else begin
            acc1  <= a1[19:0];
            acc2  <= a2[19:0];
            c1_d  <= a1[20];        // c1[n]
            c1_dd <= c1_d;          // c1[n-1]
            c2_d  <= a2[20];        // c2[n] (its input is e1[n-1])
            c2_dd <= c2_d;          // c2[n-1]
            ni_d  <= n_int;
            ni_dd <= ni_d;
            if (m_next > 7'sd31)      mod <= 5'd31;
            else if (m_next < 7'sd0)  mod <= 5'd0;
            else                      mod <= m_next[4:0];
        end
    end
endmodule
