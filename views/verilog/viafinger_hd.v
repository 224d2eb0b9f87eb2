// viafinger_hd: Verilog simulation models (primitive gates) with specify delays from
// the tt Liberty at input transition 0.1 ns and load 0.005 pF (bilinear interpolation).
// Written by viafinger.views.verilog; define USE_POWER_PINS for the power-pin ports.
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module viafinger_hd__inv_1 (
    Y,
    A
`ifdef USE_POWER_PINS
    , VPWR
    , VGND
    , VPB
    , VNB
`endif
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
        (A => Y) = (0.095, 0.052);  // negative_unate
    endspecify
endmodule
`endcelldefine

`default_nettype wire
