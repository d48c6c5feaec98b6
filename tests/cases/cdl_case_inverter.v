// ----------------------------------------------------------------------
// cdl_case_inverter.v  Test case, inverter ports for the CDL
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module cdl_case_inverter (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    , inout wire VPWR, inout wire VGND, inout wire VPB, inout wire VNB
`endif
);

    assign Y = ~A;

endmodule
