// viafinger_hd: Verilog simulation models (primitive gates) with specify delays from
// the tt Liberty at input transition 0.1 ns and load 0.005 pF (bilinear interpolation).
// Written by viafinger.views.verilog; define USE_POWER_PINS for the power-pin ports.
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module viafinger_hd__fa_1 (
    A
    , B
    , CIN
    , COUT
    , SUM
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
);
    output COUT;
    output SUM;
    input  A;
    input  B;
    input  CIN;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    wire   pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire COUT_and0;
    wire COUT_and1;
    wire COUT_or2;
    wire COUT_and3;
    wire COUT_or4;
    and  and0_COUT (COUT_and0, A, B);
    and  and1_COUT (COUT_and1, A, CIN);
    or   or2_COUT (COUT_or2, COUT_and0, COUT_and1);
    and  and3_COUT (COUT_and3, B, CIN);
    or   or4_COUT (COUT_or4, COUT_or2, COUT_and3);
`ifdef USE_POWER_PINS
    wire COUT_pg = pwrgood ? COUT_or4 : 1'bx;
    buf  buf_COUT (COUT, COUT_pg);
`else
    buf  buf_COUT (COUT, COUT_or4);
`endif
    wire SUM_not0;
    wire SUM_and1;
    wire SUM_not2;
    wire SUM_and3;
    wire SUM_not4;
    wire SUM_and5;
    wire SUM_not6;
    wire SUM_and7;
    wire SUM_or8;
    wire SUM_not9;
    wire SUM_not10;
    wire SUM_and11;
    wire SUM_and12;
    wire SUM_or13;
    wire SUM_and14;
    wire SUM_and15;
    wire SUM_or16;
    not  not0_SUM (SUM_not0, B);
    and  and1_SUM (SUM_and1, A, SUM_not0);
    not  not2_SUM (SUM_not2, CIN);
    and  and3_SUM (SUM_and3, SUM_and1, SUM_not2);
    not  not4_SUM (SUM_not4, A);
    and  and5_SUM (SUM_and5, SUM_not4, B);
    not  not6_SUM (SUM_not6, CIN);
    and  and7_SUM (SUM_and7, SUM_and5, SUM_not6);
    or   or8_SUM (SUM_or8, SUM_and3, SUM_and7);
    not  not9_SUM (SUM_not9, A);
    not  not10_SUM (SUM_not10, B);
    and  and11_SUM (SUM_and11, SUM_not9, SUM_not10);
    and  and12_SUM (SUM_and12, SUM_and11, CIN);
    or   or13_SUM (SUM_or13, SUM_or8, SUM_and12);
    and  and14_SUM (SUM_and14, A, B);
    and  and15_SUM (SUM_and15, SUM_and14, CIN);
    or   or16_SUM (SUM_or16, SUM_or13, SUM_and15);
`ifdef USE_POWER_PINS
    wire SUM_pg = pwrgood ? SUM_or16 : 1'bx;
    buf  buf_SUM (SUM, SUM_pg);
`else
    buf  buf_SUM (SUM, SUM_or16);
`endif

    specify
        // (rise, fall) ns: tt Liberty at input transition 0.1 ns, load 0.005 pF
        (A => COUT) = (0.190, 0.345);  // positive_unate
        (B => COUT) = (0.197, 0.352);  // positive_unate
        (CIN => COUT) = (0.187, 0.319);  // positive_unate
        if (!B & !CIN) (A => SUM) = (0.186, 0.460);  // positive_unate
        if (!B & CIN) (A => SUM) = (0.471, 0.379);  // negative_unate
        if (B & !CIN) (A => SUM) = (0.471, 0.379);  // negative_unate
        if (B & CIN) (A => SUM) = (0.186, 0.460);  // positive_unate
        if (!A & !CIN) (B => SUM) = (0.185, 0.439);  // positive_unate
        if (!A & CIN) (B => SUM) = (0.477, 0.403);  // negative_unate
        if (A & !CIN) (B => SUM) = (0.477, 0.403);  // negative_unate
        if (A & CIN) (B => SUM) = (0.185, 0.439);  // positive_unate
        if (!A & !B) (CIN => SUM) = (0.186, 0.429);  // positive_unate
        if (!A & B) (CIN => SUM) = (0.444, 0.395);  // negative_unate
        if (A & !B) (CIN => SUM) = (0.444, 0.395);  // negative_unate
        if (A & B) (CIN => SUM) = (0.186, 0.429);  // positive_unate
    endspecify
endmodule
`endcelldefine

`celldefine
module viafinger_hd__ha_1 (
    A
    , B
    , COUT
    , SUM
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
);
    output COUT;
    output SUM;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    wire   pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire COUT_and0;
    and  and0_COUT (COUT_and0, A, B);
`ifdef USE_POWER_PINS
    wire COUT_pg = pwrgood ? COUT_and0 : 1'bx;
    buf  buf_COUT (COUT, COUT_pg);
`else
    buf  buf_COUT (COUT, COUT_and0);
`endif
    wire SUM_not0;
    wire SUM_and1;
    wire SUM_not2;
    wire SUM_and3;
    wire SUM_or4;
    not  not0_SUM (SUM_not0, B);
    and  and1_SUM (SUM_and1, A, SUM_not0);
    not  not2_SUM (SUM_not2, A);
    and  and3_SUM (SUM_and3, SUM_not2, B);
    or   or4_SUM (SUM_or4, SUM_and1, SUM_and3);
`ifdef USE_POWER_PINS
    wire SUM_pg = pwrgood ? SUM_or4 : 1'bx;
    buf  buf_SUM (SUM, SUM_pg);
`else
    buf  buf_SUM (SUM, SUM_or4);
`endif

    specify
        // (rise, fall) ns: tt Liberty at input transition 0.1 ns, load 0.005 pF
        (A => COUT) = (0.168, 0.187);  // positive_unate
        (B => COUT) = (0.166, 0.175);  // positive_unate
        if (!B) (A => SUM) = (0.151, 0.232);  // positive_unate
        if (B) (A => SUM) = (0.300, 0.257);  // negative_unate
        if (!A) (B => SUM) = (0.158, 0.245);  // positive_unate
        if (A) (B => SUM) = (0.283, 0.255);  // negative_unate
    endspecify
endmodule
`endcelldefine

`celldefine
module viafinger_hd__inv_1 (
    A
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Y
);
    output Y;
    input  A;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    wire   pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire Y_not0;
    not  not0_Y (Y_not0, A);
`ifdef USE_POWER_PINS
    wire Y_pg = pwrgood ? Y_not0 : 1'bx;
    buf  buf_Y (Y, Y_pg);
`else
    buf  buf_Y (Y, Y_not0);
`endif

    specify
        // (rise, fall) ns: tt Liberty at input transition 0.1 ns, load 0.005 pF
        (A => Y) = (0.095, 0.051);  // negative_unate
    endspecify
endmodule
`endcelldefine

`celldefine
module viafinger_hd__maj3_1 (
    A
    , B
    , C
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , X
);
    output X;
    input  A;
    input  B;
    input  C;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    wire   pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire X_and0;
    wire X_and1;
    wire X_or2;
    wire X_and3;
    wire X_or4;
    and  and0_X (X_and0, A, B);
    and  and1_X (X_and1, A, C);
    or   or2_X (X_or2, X_and0, X_and1);
    and  and3_X (X_and3, B, C);
    or   or4_X (X_or4, X_or2, X_and3);
`ifdef USE_POWER_PINS
    wire X_pg = pwrgood ? X_or4 : 1'bx;
    buf  buf_X (X, X_pg);
`else
    buf  buf_X (X, X_or4);
`endif

    specify
        // (rise, fall) ns: tt Liberty at input transition 0.1 ns, load 0.005 pF
        (A => X) = (0.157, 0.320);  // positive_unate
        (B => X) = (0.158, 0.313);  // positive_unate
        (C => X) = (0.148, 0.270);  // positive_unate
    endspecify
endmodule
`endcelldefine

`celldefine
module viafinger_hd__xor2_1 (
    A
    , B
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , X
);
    output X;
    input  A;
    input  B;
`ifdef USE_POWER_PINS
    input  VPWR;
    input  VGND;
    input  VPB;
    input  VNB;
    wire   pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire X_not0;
    wire X_and1;
    wire X_not2;
    wire X_and3;
    wire X_or4;
    not  not0_X (X_not0, B);
    and  and1_X (X_and1, A, X_not0);
    not  not2_X (X_not2, A);
    and  and3_X (X_and3, X_not2, B);
    or   or4_X (X_or4, X_and1, X_and3);
`ifdef USE_POWER_PINS
    wire X_pg = pwrgood ? X_or4 : 1'bx;
    buf  buf_X (X, X_pg);
`else
    buf  buf_X (X, X_or4);
`endif

    specify
        // (rise, fall) ns: tt Liberty at input transition 0.1 ns, load 0.005 pF
        if (!B) (A => X) = (0.165, 0.183);  // positive_unate
        if (B) (A => X) = (0.191, 0.080);  // negative_unate
        if (!A) (B => X) = (0.175, 0.169);  // positive_unate
        if (A) (B => X) = (0.168, 0.078);  // negative_unate
    endspecify
endmodule
`endcelldefine

`default_nettype wire
