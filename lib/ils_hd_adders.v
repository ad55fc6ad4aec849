// ils_hd adder map: Yosys techmap rules for the full adders that
// `extract_fa` finds ($fa cells), onto the library's adders.  For ORFS
// sky130hd: ADDER_MAP_FILE (README, "Using ils_hd in an ORFS sky130hd
// design").  Each bit becomes
//   ils_hd__fa_1 (the paper's full adder: three majority gates, two
//                 inverters) when no input is a constant 0,
//   ils_hd__ha_1 of the two other inputs when one input is a constant 0.
// $fa's outputs: X the carry (at least two inputs at 1), Y the sum (odd
// parity).  The resizer may later swap fa_1 for fa_2 (one footprint,
// ils_fa).  For the always-on domain, ils_hd__falp_1 and ils_hd__halp_1
// are the same pins: a copy of this file with those two names maps onto them.
(* techmap_celltype = "$fa" *)
module ils_hd_map_fa (A, B, C, X, Y);
    parameter WIDTH = 1;
    (* force_downto *) input  [WIDTH-1:0] A, B, C;
    (* force_downto *) output [WIDTH-1:0] X, Y;
    // the inputs' constant bits (x where not constant)
    parameter _TECHMAP_CONSTVAL_A_ = WIDTH'bx;
    parameter _TECHMAP_CONSTVAL_B_ = WIDTH'bx;
    parameter _TECHMAP_CONSTVAL_C_ = WIDTH'bx;
    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : bit
            if (_TECHMAP_CONSTVAL_A_[i] === 1'b0) begin : ha_bc
                ils_hd__ha_1 u (.A(B[i]), .B(C[i]), .COUT(X[i]), .SUM(Y[i]));
            end else if (_TECHMAP_CONSTVAL_B_[i] === 1'b0) begin : ha_ac
                ils_hd__ha_1 u (.A(A[i]), .B(C[i]), .COUT(X[i]), .SUM(Y[i]));
            end else if (_TECHMAP_CONSTVAL_C_[i] === 1'b0) begin : ha_ab
                ils_hd__ha_1 u (.A(A[i]), .B(B[i]), .COUT(X[i]), .SUM(Y[i]));
            end else begin : fa
                ils_hd__fa_1 u (.A(A[i]), .B(B[i]), .CIN(C[i]), .COUT(X[i]), .SUM(Y[i]));
            end
        end
    endgenerate
endmodule
