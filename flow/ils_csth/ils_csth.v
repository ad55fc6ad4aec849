// ils_csth (release 3): a two-level vote over nine sensor flags with the
// paper's current-summing threshold gate (ils_hd__csth3_1, section 5:
// k = 1.5, the three-input majority) alone: three first-level majorities
// of three flags each, and their majority.  Every instance shares the bias
// VGG, a top-level port brought to each on met2 (flow/ils_csth/about.md).
module ils_csth (
    input  wire [8:0] v,
    input  wire       vgg,
    output wire [2:0] m,
    output wire       vote
);
    ils_hd__csth3_1 u_m0 (.A(v[0]), .B(v[1]), .C(v[2]), .VGG(vgg), .X(m[0]));
    ils_hd__csth3_1 u_m1 (.A(v[3]), .B(v[4]), .C(v[5]), .VGG(vgg), .X(m[1]));
    ils_hd__csth3_1 u_m2 (.A(v[6]), .B(v[7]), .C(v[8]), .VGG(vgg), .X(m[2]));
    ils_hd__csth3_1 u_top (.A(m[0]), .B(m[1]), .C(m[2]), .VGG(vgg), .X(vote));
endmodule
