// Behavioural TDC for the ngspice co-simulation (bench model, not product
// logic): q[i] = the DCO's level i taps before REF's rising edge, the
// transistor TDC's contract (docs/blocks.md). Tap delay and span are
// parameters fitted from the TDC bench at the corner.
`timescale 1ns/1fs
module beh_tdc #(
    parameter int  N      = 128,
    parameter real TAU_NS = 0.020,   // tap delay
    parameter real TQ_NS  = 0.8      // REF rising to q valid
) (
    input  logic         ref_clk,
    input  logic         dco,
    output logic [N-1:0] q
);
    localparam int H = 16;           // DCO edges kept: covers N*TAU at 1 GHz
    real  t_edge [H];                // newest first
    logic lvl    [H];                // level after that edge
    integer k;

    initial begin
        q = '0;
        for (k = 0; k < H; k++) begin t_edge[k] = -1.0e9; lvl[k] = 1'b0; end
    end

    always @(dco) begin
        for (k = H - 1; k > 0; k--) begin t_edge[k] = t_edge[k-1]; lvl[k] = lvl[k-1]; end
        t_edge[0] = $realtime;
        lvl[0]    = dco;
    end

    function automatic logic level_at(input real t);
        integer j;
        level_at = lvl[H-1];
        for (j = H - 1; j >= 0; j--) if (t_edge[j] <= t) level_at = lvl[j];
    endfunction

    always @(posedge ref_clk) begin : sample
        logic [N-1:0] w;
        real now;
        integer i;
        now = $realtime;
        for (i = 0; i < N; i++) w[i] = level_at(now - i * TAU_NS);
        q <= #(TQ_NS) w;
    end
endmodule
