`timescale 1ns/1ps
// Carry-save tree: N operands of W bits to two (sum + carry = the operands'
// sum modulo 2^W). Each level takes its operands three at a time through
// full adders (3:2), so N operands need about log1.5(N/2) levels of one full
// adder each; the caller adds the two results with one fast adder. The
// one-cycle path's sums and the products of its registers are written on
// it (design review F3): a multiply written as a * b maps to a linear array
// of adders, one full adder a partial product deep.
module csa_tree #(
    parameter int N = 3,
    parameter int W = 8
) (
    input  logic [W-1:0] op [N],
    output logic [W-1:0] s,
    output logic [W-1:0] c
);
    // operands at each level: n -> 2*(n/3) + n%3 until two are left
    function automatic int cnt(input int l);
        int n;
        n = N;
        for (int i = 0; i < l; i++) n = (n <= 2) ? n : 2 * (n / 3) + n % 3;
        return n;
    endfunction
    function automatic int levels();
        int l;
        l = 0;
        while (cnt(l) > 2) l++;
        return l;
    endfunction
    localparam int LV = levels();

    // one statement a level on whole vectors, so that an event-driven
    // simulator evaluates the tree at once; synthesis builds the same adders
    logic [W-1:0] v [N], nv [N];
    always_comb begin
        int n;
        for (int i = 0; i < N; i++) v[i] = op[i];
        n = N;
        for (int l = 0; l < LV; l++) begin
            for (int i = 0; i < N; i++) nv[i] = '0;
            for (int t = 0; t < N / 3; t++) begin
                if (3 * t + 2 < n - n % 3) begin
                    nv[2*t]   = v[3*t] ^ v[3*t+1] ^ v[3*t+2];
                    nv[2*t+1] = ((v[3*t] & v[3*t+1]) | (v[3*t] & v[3*t+2])
                                 | (v[3*t+1] & v[3*t+2])) << 1;
                end
            end
            for (int r = 0; r < 2; r++)
                if (r < n % 3) nv[2*(n/3)+r] = v[3*(n/3)+r];
            for (int i = 0; i < N; i++) v[i] = nv[i];
            n = 2 * (n / 3) + n % 3;
        end
        s = v[0];
        c = '0;
        if (N > 1) c = v[N > 1 ? 1 : 0];
    end
endmodule
