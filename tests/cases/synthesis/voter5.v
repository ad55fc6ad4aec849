// A 5-input voter: Y is 1 when at least 3 of the 5 flags are 1 (a
// threshold gate of weights 1,1,1,1,1 and threshold 3).
module voter5 (input a, b, c, d, e, output y);
    wire [2:0] ones = a + b + c + d + e;
    assign y = ones >= 3'd3;
endmodule
