// d_cosim 40-bit case (Olispan issue 6, part 1): a 40-bit word crosses
// ngspice's Icarus link (d_cosim, simulation="ivlng"), which carries at most
// 32 bits a Verilog port, split into a 32-bit and an 8-bit port. The module
// reassembles the word, flags any x or z in it, and echoes it back out in
// the same two ports. Test code, not product logic.
// d_cosim maps the deck's input vector onto the input ports in declaration
// order, each port most significant bit first: [w39 .. w32 w31 .. w0].
`timescale 1ns/1ps
module word40 (
    input  logic [7:0]  in_hi,   // word bits 39..32
    input  logic [31:0] in_lo,   // word bits 31..0
    output logic [7:0]  out_hi,
    output logic [31:0] out_lo,
    output logic        unknown  // 1 while any bit of the word is x or z
);
    logic [39:0] word;
    assign word = {in_hi, in_lo};
    assign {out_hi, out_lo} = word;
    assign unknown = $isunknown(word);
endmodule
