// rca8: the viafinger_hd demonstration block, an 8-bit registered ripple-carry adder
// of eight viafinger_hd__fa_1, instantiated explicitly (no synthesis or resizer step
// chooses them), the carry registered after bits 2 and 5:
//   edge 1  a, b, ci registered (a_q, b_q, ci_q)
//   edge 2  bits 2..0 ripple through u_fa0..u_fa2; their sum, the carry into bit 3
//           and operand bits 7..3 registered
//   edge 3  bits 5..3 ripple through u_fa3..u_fa5; the sum so far, the carry into
//           bit 6 and operand bits 7..6 registered
//   edge 4  bits 7..6 ripple through u_fa6, u_fa7; the carry out passes two of our
//           inverters (viafinger_hd__inv_1); s and co registered
// {co, s} = a + b + ci four clock edges after the inputs are presented, one result
// per cycle. Why three bits per register: at ss the kit's fa_1 takes about 0.93 ns
// per carry and 1.0 ns to its sum, so four in a row left 0.02 ns of the spec's 5 ns
// period and eight miss it by more than 2 ns.
// All names are lower case: netgen reads Verilog case-insensitively.
module rca8 (
    input  wire       clk,
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       ci,
    output reg  [7:0] s,
    output reg        co
);
    reg [7:0] a_q, b_q;
    reg       ci_q;
    always @(posedge clk) begin
        a_q  <= a;
        b_q  <= b;
        ci_q <= ci;
    end

    // bits 2..0: c0[i] is the carry into bit i
    wire [3:0] c0;
    wire [2:0] s0_d;
    assign c0[0] = ci_q;
    viafinger_hd__fa_1 u_fa0 (.A(a_q[0]), .B(b_q[0]), .CIN(c0[0]), .COUT(c0[1]), .SUM(s0_d[0]));
    viafinger_hd__fa_1 u_fa1 (.A(a_q[1]), .B(b_q[1]), .CIN(c0[1]), .COUT(c0[2]), .SUM(s0_d[1]));
    viafinger_hd__fa_1 u_fa2 (.A(a_q[2]), .B(b_q[2]), .CIN(c0[2]), .COUT(c0[3]), .SUM(s0_d[2]));

    reg [2:0] s1_lo;          // s[2:0]
    reg       c3_q;           // carry into bit 3
    reg [4:0] a1, b1;         // a[7:3], b[7:3]
    always @(posedge clk) begin
        s1_lo <= s0_d;
        c3_q  <= c0[3];
        a1    <= a_q[7:3];
        b1    <= b_q[7:3];
    end

    // bits 5..3: c1[i] is the carry into bit 3 + i
    wire [3:0] c1;
    wire [2:0] s1_d;
    assign c1[0] = c3_q;
    viafinger_hd__fa_1 u_fa3 (.A(a1[0]), .B(b1[0]), .CIN(c1[0]), .COUT(c1[1]), .SUM(s1_d[0]));
    viafinger_hd__fa_1 u_fa4 (.A(a1[1]), .B(b1[1]), .CIN(c1[1]), .COUT(c1[2]), .SUM(s1_d[1]));
    viafinger_hd__fa_1 u_fa5 (.A(a1[2]), .B(b1[2]), .CIN(c1[2]), .COUT(c1[3]), .SUM(s1_d[2]));

    reg [5:0] s2_lo;          // s[5:0]
    reg       c6_q;           // carry into bit 6
    reg [1:0] a2, b2;         // a[7:6], b[7:6]
    always @(posedge clk) begin
        s2_lo <= {s1_d, s1_lo};
        c6_q  <= c1[3];
        a2    <= a1[4:3];
        b2    <= b1[4:3];
    end

    // bits 7..6: c2[i] is the carry into bit 6 + i
    wire [2:0] c2;
    wire [1:0] s2_d;
    wire       co_n, co_d;
    assign c2[0] = c6_q;
    viafinger_hd__fa_1 u_fa6 (.A(a2[0]), .B(b2[0]), .CIN(c2[0]), .COUT(c2[1]), .SUM(s2_d[0]));
    viafinger_hd__fa_1 u_fa7 (.A(a2[1]), .B(b2[1]), .CIN(c2[1]), .COUT(c2[2]), .SUM(s2_d[1]));

    viafinger_hd__inv_1 u_co_n (.A(c2[2]), .Y(co_n));
    viafinger_hd__inv_1 u_co_d (.A(co_n), .Y(co_d));

    always @(posedge clk) begin
        s  <= {s2_d, s2_lo};
        co <= co_d;
    end
endmodule
