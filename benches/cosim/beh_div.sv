// Behavioural divider for the ngspice co-simulation (bench model, fitted to
// the transistor divider's bench): out rises once every M input rising edges;
// M = mod is read READ_BEFORE input periods before the end of each count,
// which is where the transistor 2/3 chain reads its modulus. out stays high
// for HIGH input periods.
`timescale 1ns/1fs
module beh_div #(
    parameter int  READ_BEFORE = 3,
    parameter int  HIGH        = 4,
    parameter real TCQ_NS      = 0.15
) (
    input  logic       in,
    input  logic [4:0] mod,
    output logic       out
);
    int   left = 20;     // input edges to the next out rising edge
    int   m_next = 20;
    int   since = 0;     // input edges since the last out rising edge
    initial out = 1'b0;
    always @(posedge in) begin
        if (left == READ_BEFORE) m_next = (mod < 8) ? 8 : mod;
        left  = left - 1;
        since = since + 1;
        if (left == 0) begin
            out  <= #(TCQ_NS) 1'b1;
            left  = m_next;
            since = 0;
        end else if (since == HIGH) begin
            out  <= #(TCQ_NS) 1'b0;
        end
    end
endmodule
