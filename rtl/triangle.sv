`timescale 1ns/1ps
// Spread-spectrum triangle: N[k] = N_c*(1 - 0.005*tri[k]), tri 0 -> 1 -> 0
// (Olispan architecture, loop equations). One copy runs on ckr (R) and one
// on div (the MASH), from the same settings; each steps once a cycle of its
// own clock, and div's cycles average one a reference cycle, so the two
// stay a fixed few cycles apart.
//   half period  HALF = 794 cycles: 31.49 kHz at 50 MHz (the plan's 31.5 kHz
//                is 793.65; a whole count keeps both copies alike)
//   step         delta = N_c*0.005/HALF, Q.28: N_c(Q5.20)*27047 >> 24, where
//                27047 = round(0.005/794 * 2^32); the peak HALF*delta is
//                N_c*0.005 within 0.01%; computed once in pclk (olispan_ctrl)
//                and crossed with N_c, so both copies step alike
//   depth        dn = k*delta, k = 0..HALF; n_eff = N_c - dn (Q5.20)
// Starting and stopping: en rising starts a period at k = 0; en falling lets
// the triangle run on down to k = 0 and stop there, so N returns to N_c
// along the ramp (a step of 0.5% would peak the phase error near a slip).
// sweeping is high while the triangle moves. clr (acquisition: the loop is
// not tracking) holds it at k = 0, stopped, so that both copies start
// together once the loop closes; in div, clr also means that none of its
// registers changes while the divider runs at acquisition's modulus 8.
module triangle #(
    parameter int          HALF    = 794,
    parameter logic [24:0] N_RESET = 25'd20840448
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        clr,
    input  logic [24:0] n_c,      // N_c, unsigned 5.20
    input  logic [17:0] delta,    // the step, Q.28
    output logic [24:0] n_eff,    // N[k], unsigned 5.20
    output logic        sweeping
);
    localparam int KW = $clog2(HALF + 1);
    logic [KW-1:0] k;
    logic          down;
    logic [35:0]   dn;             // k*delta, Q.28
    logic [35:0]   dn_next;
    logic          sw_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k        <= '0;
            down     <= 1'b0;
            dn       <= '0;
            sweeping <= 1'b0;
            n_eff    <= N_RESET;
        end else if (clr) begin
            k        <= '0;
            down     <= 1'b0;
            dn       <= '0;
            sweeping <= 1'b0;
            n_eff    <= n_eff;
        end else begin
            dn       <= dn_next;
            sweeping <= sw_next;
            // a register a cycle behind dn: dn >> 8 to Q.20, exactly N_c at k = 0
            n_eff    <= n_c - 25'(dn >> 8);
            if (!sweeping) begin
                k    <= '0;
                down <= 1'b0;
            end else if (!down) begin
                k <= k + 1'b1;
                if (k == KW'(HALF - 1)) down <= 1'b1;
            end else begin
                k <= k - 1'b1;
                if (k == KW'(1)) down <= 1'b0;
            end
        end
    end

    always_comb begin
        dn_next = dn;
        sw_next = sweeping;
        if (!sweeping) begin
            dn_next = '0;
            if (en) sw_next = 1'b1;
        end else if (!down) begin
            dn_next = dn + {18'd0, delta};
        end else if (k == KW'(1)) begin
            dn_next = '0;            // exactly N_c at the bottom, whatever delta did
            if (!en) sw_next = 1'b0; // bottom: stop here if spread is off, else turn
        end else begin
            dn_next = dn - {18'd0, delta};
        end
    end
endmodule
