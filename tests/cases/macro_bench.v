// ----------------------------------------------------------------------
// macro_bench.v  Test bench, register file writes, reads and delays
// ----------------------------------------------------------------------
//
// Compiled with -DDESIGN=module and -DBITS=width. Reads one word before
// any write, writes all 16 words on a 10 ns clock, holds one cycle with
// WE low and other data, then reads all 16 words back. Two timed
// events follow, an RA change whose RD bit 0 rises and a write of the
// word at RA whose RD bit 0 rises. Each result is printed on its own
// line as a name and a value, times in ns.

`timescale 1ns / 1ps

module macro_bench;

    reg              CLK = 1'b0;
    reg              WE  = 1'b0;
    reg  [3:0]       WA  = 4'd0;
    reg  [`BITS-1:0] WD  = {`BITS{1'b0}};
    reg  [3:0]       RA  = 4'd0;
    wire [`BITS-1:0] RD;

    integer word;
    integer errors = 0;
    real    start;

    `DESIGN register_file (.CLK(CLK), .WE(WE), .WA(WA), .WD(WD), .RA(RA), .RD(RD));

    // pattern: distinct in every word, with bit 0 equal to bit 0 of the word
    function [`BITS-1:0] pattern(input [3:0] index);
        pattern = {4{index}} ^ 16'h5A3C;
    endfunction

    task cycle;
        begin
            #5 CLK = 1'b1;
            #5 CLK = 1'b0;
        end
    endtask

    initial begin
        // Power-up
        #4 $display("unknown %0d", RD === {`BITS{1'bx}});

        // Writes of all words
        WE = 1'b1;
        for (word = 0; word < 16; word = word + 1) begin
            WA = word;
            WD = pattern(word);
            cycle;
        end

        // Cycle without a write
        WE = 1'b0;
        WA = 4'd0;
        WD = ~pattern(0);
        cycle;

        // Read-back of all words
        for (word = 0; word < 16; word = word + 1) begin
            RA = word;
            #10 if (RD !== pattern(word))
                errors = errors + 1;
        end
        $display("errors %0d", errors);

        // Read delay, RD bit 0 rising
        RA = 4'd2;
        #10 start = $realtime;
        RA = 4'd1;
        @(RD) $display("read %.3f", $realtime - start);

        // Write-through delay, RD bit 0 rising
        #10 WE = 1'b1;
        WA = 4'd2;
        RA = 4'd2;
        WD = pattern(1);
        #5 start = $realtime;
        CLK = 1'b1;
        @(RD) $display("write %.3f", $realtime - start);
        #10 $finish;
    end

endmodule
