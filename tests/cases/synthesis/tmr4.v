// Triple modular redundancy: the bitwise majority of three copies of a
// 4-bit word.
module tmr4 (input [3:0] x0, x1, x2, output [3:0] y);
    assign y = (x0 & x1) | (x0 & x2) | (x1 & x2);
endmodule
