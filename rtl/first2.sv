`timescale 1ns/1ps
// The first two set bits of a vector, by a binary tree (design review F3):
// each node of level l covers 2^l positions and carries how many set bits it
// holds (0, 1, or 2 and more) with the indices of the first two; merging two
// halves takes the lower half's first, then its second or the upper half's
// first. log2(M) levels of 2:1 selects, no prefix chain.
module first2 #(
    parameter int M  = 127,
    parameter int IW = $clog2(M)
) (
    input  logic [M-1:0]  v,
    output logic [IW-1:0] i1,
    output logic          ok1,
    output logic [IW-1:0] i2,
    output logic          ok2
);
    localparam int L = $clog2(M);          // levels; 2^L >= M
    logic [1:0]   tc [L+1][1<<L] /* verilator split_var */;   // count, saturated at 2
    logic [L-1:0] ta [L+1][1<<L] /* verilator split_var */;   // first index in the span
    logic [L-1:0] tb [L+1][1<<L] /* verilator split_var */;   // second index in the span
    for (genvar i = 0; i < (1 << L); i++) begin : g_leaf
        if (i < M) begin : g_in
            assign tc[0][i] = {1'b0, v[i]};
        end else begin : g_pad
            assign tc[0][i] = 2'd0;
        end
        assign ta[0][i] = '0;
        assign tb[0][i] = '0;
    end
    for (genvar l = 1; l <= L; l++) begin : g_lvl
        for (genvar i = 0; i < (1 << L); i++) begin : g_node
            if (i < (1 << (L - l))) begin : g_used
                logic [1:0] cl, cr;
                assign cl = tc[l-1][2*i];
                assign cr = tc[l-1][2*i+1];
                assign tc[l][i] = (cl == 2'd2 || cr == 2'd2 || (cl[0] && cr[0])) ? 2'd2 : (cl | cr);
                // first: the lower half's if it has one, else the upper's
                assign ta[l][i][l-1] = (cl == 2'd0);
                // second: the lower's second, or the upper's first after the
                // lower's only one, or the upper's second
                assign tb[l][i][l-1] = (cl != 2'd2);
                if (l > 1) begin : g_low
                    assign ta[l][i][l-2:0] = (cl != 2'd0) ? ta[l-1][2*i][l-2:0] : ta[l-1][2*i+1][l-2:0];
                    assign tb[l][i][l-2:0] = (cl == 2'd2) ? tb[l-1][2*i][l-2:0]
                                           : (cl == 2'd1) ? ta[l-1][2*i+1][l-2:0]
                                                          : tb[l-1][2*i+1][l-2:0];
                end
                if (l < L) begin : g_pad
                    assign ta[l][i][L-1:l] = '0;
                    assign tb[l][i][L-1:l] = '0;
                end
            end else begin : g_none
                assign tc[l][i] = 2'd0;
                assign ta[l][i] = '0;
                assign tb[l][i] = '0;
            end
        end
    end
    assign i1  = IW'(ta[L][0]);
    assign ok1 = (tc[L][0] != 2'd0);
    assign i2  = IW'(tb[L][0]);
    assign ok2 = (tc[L][0] == 2'd2);
endmodule
