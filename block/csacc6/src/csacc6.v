// csacc6: the viafinger_hd demonstration block, a 6-bit carry-save accumulator with a
// ripple adder that resolves it and an odd parity bit. Every library cell is
// instantiated explicitly, several times (no synthesis or resizer step chooses them):
//   fa_1 x4, ha_1 x2, maj3_1 x3, xor2_1 x15, inv_1 x3.
// The rest is registers only (no logic for synthesis to map onto a cell of ours).
//
//   edge 1  x registered (xq)
//   edge 2  the carry-save state {sa, ca} takes sa + ca + xq, one 3:2 compressor per
//           bit: bit 0 a half adder (ca has no bit 0), bits 1 and 3 full adders, bits 2
//           and 4 a majority gate (carry) beside two XORs (sum), bit 5 two XORs (the sum
//           only: the accumulator counts modulo 64)
//   edge 3  the low half of r = sa + ca registered (bit 0 is sa[0], bit 1 a half adder,
//           bit 2 a full adder), with the carry into bit 3 and sa, ca's bits 5..3
//   edge 4  the high half: bit 3 a full adder, bit 4 majority + two XORs, bit 5 two
//           XORs; r registered
//   edge 5  s = r; par = ~^r through a tree of five XORs and an inverter, so that
//           {s, par} holds an odd number of ones
// s after edge n + 4 is the sum of every x sampled at edges 1..n since the last clear,
// modulo 64. clr (active high) clears sa and ca asynchronously; our inverters make the
// active-low reset of the kit's flops, one for sa's six and one for ca's five.
// Why the ripple is registered at its middle: at ss the kit's cells and a resettable
// flop take 4.9 ns from sa[1] to r[5] in one cycle (0.2 ns of the spec's 5 ns left).
// All names are lower case: netgen reads Verilog case-insensitively.
module csacc6 (
    input  wire       clk,
    input  wire       clr,
    input  wire [5:0] x,
    output reg  [5:0] s,
    output reg        par
);
    reg [5:0] xq;
    always @(posedge clk)
        xq <= x;

    // the accumulator's reset: clr through our inverters
    wire clr_sa_n, clr_ca_n;
    viafinger_hd__inv_1 u_clr_sa (.A(clr), .Y(clr_sa_n));
    viafinger_hd__inv_1 u_clr_ca (.A(clr), .Y(clr_ca_n));

    // carry-save state: value sa + ca; ca[i] has weight 2^i (bit 0 is always 0)
    reg  [5:0] sa;
    reg  [5:1] ca;
    wire [5:0] sn;            // next sa
    wire [5:1] cn;            // next ca
    wire       t2, t4, t5;    // sa ^ ca of bits 2, 4, 5

    viafinger_hd__ha_1   u_h0  (.A(sa[0]), .B(xq[0]), .COUT(cn[1]), .SUM(sn[0]));
    viafinger_hd__fa_1   u_f1  (.A(sa[1]), .B(ca[1]), .CIN(xq[1]), .COUT(cn[2]), .SUM(sn[1]));
    viafinger_hd__maj3_1 u_m2  (.A(sa[2]), .B(ca[2]), .C(xq[2]), .X(cn[3]));
    viafinger_hd__xor2_1 u_x2a (.A(sa[2]), .B(ca[2]), .X(t2));
    viafinger_hd__xor2_1 u_x2b (.A(t2), .B(xq[2]), .X(sn[2]));
    viafinger_hd__fa_1   u_f3  (.A(sa[3]), .B(ca[3]), .CIN(xq[3]), .COUT(cn[4]), .SUM(sn[3]));
    viafinger_hd__maj3_1 u_m4  (.A(sa[4]), .B(ca[4]), .C(xq[4]), .X(cn[5]));
    viafinger_hd__xor2_1 u_x4a (.A(sa[4]), .B(ca[4]), .X(t4));
    viafinger_hd__xor2_1 u_x4b (.A(t4), .B(xq[4]), .X(sn[4]));
    viafinger_hd__xor2_1 u_x5a (.A(sa[5]), .B(ca[5]), .X(t5));
    viafinger_hd__xor2_1 u_x5b (.A(t5), .B(xq[5]), .X(sn[5]));

    always @(posedge clk or negedge clr_sa_n)
        if (!clr_sa_n) sa <= 6'd0;
        else           sa <= sn;
    always @(posedge clk or negedge clr_ca_n)
        if (!clr_ca_n) ca <= 5'd0;
        else           ca <= cn;

    // resolve, low half: sa + ca's bits 2..0, ripple carry k[i] into bit i
    wire [2:0] rl;
    wire [3:2] k;
    assign rl[0] = sa[0];
    viafinger_hd__ha_1   u_rh1  (.A(sa[1]), .B(ca[1]), .COUT(k[2]), .SUM(rl[1]));
    viafinger_hd__fa_1   u_rf2  (.A(sa[2]), .B(ca[2]), .CIN(k[2]), .COUT(k[3]), .SUM(rl[2]));

    reg [2:0] rl_q;           // r[2:0]
    reg       k3_q;           // carry into bit 3
    reg [5:3] sh, ch;         // sa[5:3], ca[5:3]
    always @(posedge clk) begin
        rl_q <= rl;
        k3_q <= k[3];
        sh   <= sa[5:3];
        ch   <= ca[5:3];
    end

    // resolve, high half: bits 5..3, ripple carry kh[i] into bit i
    wire [5:3] rh;
    wire [5:4] kh;
    wire       u4, u5;        // sh ^ ch of bits 4, 5
    viafinger_hd__fa_1   u_rf3  (.A(sh[3]), .B(ch[3]), .CIN(k3_q), .COUT(kh[4]), .SUM(rh[3]));
    viafinger_hd__maj3_1 u_rm4  (.A(sh[4]), .B(ch[4]), .C(kh[4]), .X(kh[5]));
    viafinger_hd__xor2_1 u_rx4a (.A(sh[4]), .B(ch[4]), .X(u4));
    viafinger_hd__xor2_1 u_rx4b (.A(u4), .B(kh[4]), .X(rh[4]));
    viafinger_hd__xor2_1 u_rx5a (.A(sh[5]), .B(ch[5]), .X(u5));
    viafinger_hd__xor2_1 u_rx5b (.A(u5), .B(kh[5]), .X(rh[5]));

    reg [5:0] r;
    always @(posedge clk)
        r <= {rh, rl_q};

    // odd parity over the result
    wire p01, p23, p45, p03, pe, po;
    viafinger_hd__xor2_1 u_p01 (.A(r[0]), .B(r[1]), .X(p01));
    viafinger_hd__xor2_1 u_p23 (.A(r[2]), .B(r[3]), .X(p23));
    viafinger_hd__xor2_1 u_p45 (.A(r[4]), .B(r[5]), .X(p45));
    viafinger_hd__xor2_1 u_p03 (.A(p01), .B(p23), .X(p03));
    viafinger_hd__xor2_1 u_p05 (.A(p03), .B(p45), .X(pe));
    viafinger_hd__inv_1  u_par (.A(pe), .Y(po));

    always @(posedge clk) begin
        s   <= r;
        par <= po;
    end
endmodule
