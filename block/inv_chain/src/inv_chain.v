// inv_chain: the viafinger_hd demonstration block.
// Four lanes: input flip-flop -> 6 x viafinger_hd__inv_1 (instantiated
// explicitly, so that no synthesis or resizer step chooses them) -> output
// flip-flop. An even number of inverters per lane: out = in, one cycle late
// per register stage. Lane 3 also drives a fan-out of two from its third
// stage (u_l3_s2 -> u_l3_s3 and u_l3_x0 -> u_l3_x1 -> q_x), so one of our
// inverters sees a branch.
// All names are lower case: netgen reads Verilog case-insensitively.
module inv_chain (
    input  wire       clk,
    input  wire [3:0] din,
    output reg  [3:0] dout,
    output reg        dx
);
    reg [3:0] q_in;
    always @(posedge clk) q_in <= din;

    wire [6:0] l0, l1, l2, l3;
    wire       x0, x1;
    assign l0[0] = q_in[0];
    assign l1[0] = q_in[1];
    assign l2[0] = q_in[2];
    assign l3[0] = q_in[3];

    viafinger_hd__inv_1 u_l0_s0 (.A(l0[0]), .Y(l0[1]));
    viafinger_hd__inv_1 u_l0_s1 (.A(l0[1]), .Y(l0[2]));
    viafinger_hd__inv_1 u_l0_s2 (.A(l0[2]), .Y(l0[3]));
    viafinger_hd__inv_1 u_l0_s3 (.A(l0[3]), .Y(l0[4]));
    viafinger_hd__inv_1 u_l0_s4 (.A(l0[4]), .Y(l0[5]));
    viafinger_hd__inv_1 u_l0_s5 (.A(l0[5]), .Y(l0[6]));

    viafinger_hd__inv_1 u_l1_s0 (.A(l1[0]), .Y(l1[1]));
    viafinger_hd__inv_1 u_l1_s1 (.A(l1[1]), .Y(l1[2]));
    viafinger_hd__inv_1 u_l1_s2 (.A(l1[2]), .Y(l1[3]));
    viafinger_hd__inv_1 u_l1_s3 (.A(l1[3]), .Y(l1[4]));
    viafinger_hd__inv_1 u_l1_s4 (.A(l1[4]), .Y(l1[5]));
    viafinger_hd__inv_1 u_l1_s5 (.A(l1[5]), .Y(l1[6]));

    viafinger_hd__inv_1 u_l2_s0 (.A(l2[0]), .Y(l2[1]));
    viafinger_hd__inv_1 u_l2_s1 (.A(l2[1]), .Y(l2[2]));
    viafinger_hd__inv_1 u_l2_s2 (.A(l2[2]), .Y(l2[3]));
    viafinger_hd__inv_1 u_l2_s3 (.A(l2[3]), .Y(l2[4]));
    viafinger_hd__inv_1 u_l2_s4 (.A(l2[4]), .Y(l2[5]));
    viafinger_hd__inv_1 u_l2_s5 (.A(l2[5]), .Y(l2[6]));

    viafinger_hd__inv_1 u_l3_s0 (.A(l3[0]), .Y(l3[1]));
    viafinger_hd__inv_1 u_l3_s1 (.A(l3[1]), .Y(l3[2]));
    viafinger_hd__inv_1 u_l3_s2 (.A(l3[2]), .Y(l3[3]));
    viafinger_hd__inv_1 u_l3_s3 (.A(l3[3]), .Y(l3[4]));
    viafinger_hd__inv_1 u_l3_s4 (.A(l3[4]), .Y(l3[5]));
    viafinger_hd__inv_1 u_l3_s5 (.A(l3[5]), .Y(l3[6]));
    viafinger_hd__inv_1 u_l3_x0 (.A(l3[3]), .Y(x0));
    viafinger_hd__inv_1 u_l3_x1 (.A(x0),    .Y(x1));

    always @(posedge clk) begin
        dout <= {l3[6], l2[6], l1[6], l0[6]};
        dx   <= x1;
    end
endmodule
