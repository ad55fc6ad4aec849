// A 4-input thermometer (a sorting network of 4 bits): GE[k-1] is 1 when
// at least k of the 4 flags are 1, k = 1..4.
module sort4 (input a, b, c, d, output [3:0] ge);
    wire [2:0] ones = a + b + c + d;
    assign ge[0] = ones >= 3'd1;
    assign ge[1] = ones >= 3'd2;
    assign ge[2] = ones >= 3'd3;
    assign ge[3] = ones >= 3'd4;
endmodule
