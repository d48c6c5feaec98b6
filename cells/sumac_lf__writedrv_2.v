// ----------------------------------------------------------------------
// sumac_lf__writedrv_2.v  Write-data flip-flop, functional model
// ----------------------------------------------------------------------
//
// Rising-edge flip-flop with an inverted output. Q_N takes the inverse
// of D at each rising edge of CLK. A change of CLK that may be a rise,
// from or to an unknown level, leaves the state unknown.

`timescale 1ns / 1ps
`default_nettype none

module sumac_lf__writedrv_2 (
    input  wire D,
    input  wire CLK,
    output wire Q_N
`ifdef USE_POWER_PINS
    , inout wire VPWR, inout wire VGND, inout wire VPB, inout wire VNB
`endif
);

    reg stored;
    reg clock;

    always @(CLK) begin
        if (clock === 1'b0 && CLK === 1'b1)
            stored = D;
        else if (clock !== 1'b1 && CLK !== 1'b0)
            stored = 1'bx;
        clock = CLK;
    end

    assign Q_N = ~stored;

endmodule

`default_nettype wire
