// Behavioural retime for the ngspice co-simulation (bench model): ckr is REF
// sampled by STAGES rising DCO edges, as the transistor retime does.
`timescale 1ns/1fs
module beh_retime #(
    parameter int  STAGES = 2,
    parameter real TCQ_NS = 0.08
) (
    input  logic d,
    input  logic clk,
    output logic q
);
    logic [STAGES-1:0] s = '0;
    always @(posedge clk) s <= #(TCQ_NS) {s[STAGES-2:0], d};
    assign q = s[STAGES-1];
endmodule
