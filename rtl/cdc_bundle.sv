`timescale 1ns/1ps
// Settings bundle crossing by toggle handshake.
// The source keeps a transmit copy tx that is stable while a transfer is in
// flight. Whenever src_data differs from tx and no transfer is pending, tx is
// loaded and the request toggle flips. The destination synchronises the
// toggle (two flops), captures tx on its change and returns the toggle as the
// acknowledge (two flops back). A value written while a transfer is pending
// is sent by the next transfer, so the destination always ends with the last
// value. Both sides reset to RESET_VAL.
module cdc_bundle #(
    parameter int          W         = 8,
    parameter logic [W-1:0] RESET_VAL = '0
) (
    input  logic         src_clk,
    input  logic         src_rst_n,
    input  logic [W-1:0] src_data,
    input  logic         dst_clk,
    input  logic         dst_rst_n,
    output logic [W-1:0] dst_data
);
    logic [W-1:0] tx;
    logic         req;
    logic         ack_s;   // acknowledge synchronised into src
    logic         req_s;   // request synchronised into dst
    logic         req_d;   // previous req_s (edge detect), also the ack

    // source side
    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            tx  <= RESET_VAL;
            req <= 1'b0;
        end else if ((req == ack_s) && (src_data != tx)) begin
            tx  <= src_data;
            req <= ~req;
        end
    end

    sync2 u_ack (.clk(src_clk), .rst_n(src_rst_n), .d(req_d), .q(ack_s));

    // destination side
    sync2 u_req (.clk(dst_clk), .rst_n(dst_rst_n), .d(req), .q(req_s));

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            req_d    <= 1'b0;
            dst_data <= RESET_VAL;
        end else begin
            req_d <= req_s;
            if (req_s != req_d) dst_data <= tx;
        end
    end
endmodule
