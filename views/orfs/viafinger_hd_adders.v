// viafinger_hd: Yosys techmap for the full adders `extract_fa` finds (OpenROAD-flow-scripts'
// ADDER_MAP_FILE; views/orfs/viafinger_hd.mk names it VIAFINGER_HD_ADDER_MAP_FILE).
// $fa: X = carry (majority), Y = sum (A ^ B ^ C), WIDTH bits. A bit with a constant-0
// input is a half adder (our ha_1 on the other two inputs), any other bit our fa_1.
(* techmap_celltype = "$fa" *)
module _viafinger_hd_fa (A, B, C, X, Y);
  parameter WIDTH = 1;
  (* force_downto *) input  [WIDTH-1:0] A, B, C;
  (* force_downto *) output [WIDTH-1:0] X, Y;

  parameter _TECHMAP_CONSTVAL_A_ = WIDTH'bx;
  parameter _TECHMAP_CONSTVAL_B_ = WIDTH'bx;
  parameter _TECHMAP_CONSTVAL_C_ = WIDTH'bx;

  genvar i;
  generate for (i = 0; i < WIDTH; i = i + 1) begin : bit
    if (_TECHMAP_CONSTVAL_C_[i] === 1'b0) begin : ha_ab
      viafinger_hd__ha_1 ha (.A(A[i]), .B(B[i]), .COUT(X[i]), .SUM(Y[i]));
    end else if (_TECHMAP_CONSTVAL_B_[i] === 1'b0) begin : ha_ac
      viafinger_hd__ha_1 ha (.A(A[i]), .B(C[i]), .COUT(X[i]), .SUM(Y[i]));
    end else if (_TECHMAP_CONSTVAL_A_[i] === 1'b0) begin : ha_bc
      viafinger_hd__ha_1 ha (.A(B[i]), .B(C[i]), .COUT(X[i]), .SUM(Y[i]));
    end else begin : fa
      viafinger_hd__fa_1 fa (.A(A[i]), .B(B[i]), .CIN(C[i]), .COUT(X[i]), .SUM(Y[i]));
    end
  end endgenerate
endmodule
