// tiny: the recipe test's design (tests/test_orfs_recipe.py), a user's design outside
// block/: one instance of each viafinger_hd cell written by hand, and a behavioural 2-bit
// add that Yosys's extract_fa finds (mapped onto our fa_1 / ha_1 by
// VIAFINGER_HD_ADDER_MAP_FILE); inverters and XORs left to synthesis land on ours too
// (the kit's are dont_use). Inputs and outputs registered.
module tiny (
    input            clk,
    input      [1:0] a,
    input      [1:0] b,
    input            c,
    output reg [2:0] s,
    output reg       co,
    output reg       hs,
    output reg       m,
    output reg       p
);
    reg [1:0] ra, rb;
    reg       rc;
    always @(posedge clk) begin
        ra <= a;
        rb <= b;
        rc <= c;
    end

    wire fa_s, fa_co, ha_s, ha_co, mj, x, nx;
    viafinger_hd__fa_1   u_fa  (.A(ra[0]), .B(rb[0]), .CIN(rc), .SUM(fa_s), .COUT(fa_co));
    viafinger_hd__ha_1   u_ha  (.A(ra[1]), .B(rb[1]), .SUM(ha_s), .COUT(ha_co));
    viafinger_hd__maj3_1 u_maj (.A(ra[1]), .B(rb[0]), .C(rc), .X(mj));
    viafinger_hd__xor2_1 u_xor (.A(fa_s), .B(ha_s), .X(x));
    viafinger_hd__inv_1  u_inv (.A(x), .Y(nx));

    always @(posedge clk) begin
        s  <= ra + rb;
        co <= fa_co ^ ha_co;
        hs <= nx;
        m  <= mj;
        p  <= ^{ra, rb, rc};
    end
endmodule
