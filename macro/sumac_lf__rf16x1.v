// ----------------------------------------------------------------------
// sumac_lf__rf16x1.v  Register file of 16 words by 1 bit, model
// ----------------------------------------------------------------------
//
// Behavioural model at the cycle level, the RTL of architecture
// section 2. A write takes WD into the word at WA at the rising edge of
// CLK while WE is high, and RD shows the word at RA without a clock.
// The words power up unknown and there is no reset. As in the RTL, an
// unknown WE or WA writes no word at all.

`timescale 1ns / 1ps
`default_nettype none

module sumac_lf__rf16x1 (
    input  wire        CLK,
    input  wire        WE,
    input  wire [3:0]  WA,
    input  wire [0:0]  WD,
    input  wire [3:0]  RA,
    output wire [0:0]  RD
`ifdef USE_POWER_PINS
    , inout wire VPWR, inout wire VGND
`endif
);

    reg [0:0] words [0:15];

    always @(posedge CLK) if (WE) words[WA] <= WD;
    assign RD = words[RA];

endmodule

`default_nettype wire
