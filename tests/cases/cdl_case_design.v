// ----------------------------------------------------------------------
// cdl_case_design.v  Test case, design ports for the CDL
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module cdl_case_design (
    input  wire [1:0] A,
    output wire [1:0] Y
`ifdef USE_POWER_PINS
    , inout wire VPWR, inout wire VGND
`endif
);

    assign Y = ~A;

endmodule
