// ----------------------------------------------------------------------
// sumac_lf__readsel_1.v  Read select, functional model
// ----------------------------------------------------------------------
//
// Z is the inverse of A while S is high and S_N low, and floats while
// S is low and S_N high. The pins are a complementary pair, and other
// select pairs leave Z unknown.

`timescale 1ns / 1ps
`default_nettype none

module sumac_lf__readsel_1 (
    input  wire A,
    input  wire S,
    input  wire S_N,
    output wire Z
`ifdef USE_POWER_PINS
    , inout wire VPWR, inout wire VGND, inout wire VPB, inout wire VNB
`endif
);

    assign Z = (S === 1'b1 && S_N === 1'b0) ? ~A :
               (S === 1'b0 && S_N === 1'b1) ? 1'bz : 1'bx;

endmodule

`default_nettype wire
