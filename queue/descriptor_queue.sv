// ----------------------------------------------------------------------
// descriptor_queue.sv  Sixteen-entry descriptor queue on the register file
// ----------------------------------------------------------------------
//
// A first-in first-out queue of 15-bit descriptors, stored in one
// sumac_lf__rf16x16 with an odd parity bit as bit 15 of each word. A
// push is accepted while the queue is not full and a pop while it is
// not empty, and both may be accepted in one cycle. The popped
// descriptor is registered and held until the next pop, with its parity
// check beside it, and pop_valid is high for the cycle after each
// accepted pop. The checksum rotates left by one bit and takes in each
// accepted descriptor. inject_parity_error stores a push with its
// parity bit inverted, so that the check on the pop can be tested.
//
// The macro's write enable is a gate of the push input and the level
// register, and its read address is the read pointer register, so RD
// settles early in each cycle. The macro has no reset, and a pop never
// reads a word before a push has written it.

`default_nettype none

module descriptor_queue (
    input  logic        CLK,
    input  logic        reset_n,
    input  logic        push,
    input  logic [14:0] push_descriptor,
    input  logic        inject_parity_error,
    input  logic        pop,
    output logic        full,
    output logic        empty,
    output logic [4:0]  level,
    output logic        pop_valid,
    output logic [14:0] pop_descriptor,
    output logic        parity_error,
    output logic [15:0] checksum
);

    // ---------------- Flags ----------------

    logic [3:0]  write_pointer;
    logic [3:0]  read_pointer;
    logic        push_accepted;
    logic        pop_accepted;

    assign full          = level[4];
    assign empty         = (level == 5'd0);
    assign push_accepted = push & ~full;
    assign pop_accepted  = pop & ~empty;

    // ---------------- Pointers and level ----------------

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            write_pointer <= 4'd0;
            read_pointer  <= 4'd0;
            level         <= 5'd0;
        end else begin
            if (push_accepted)
                write_pointer <= write_pointer + 4'd1;
            if (pop_accepted)
                read_pointer <= read_pointer + 4'd1;
            if (push_accepted && !pop_accepted)
                level <= level + 5'd1;
            else if (pop_accepted && !push_accepted)
                level <= level - 5'd1;
        end
    end

    // ---------------- Storage ----------------

    logic        write_parity;
    logic [15:0] read_word;

    // Odd parity: each stored word holds an odd number of ones.
    assign write_parity = ~(^push_descriptor) ^ inject_parity_error;

    sumac_lf__rf16x16 storage (
        .CLK (CLK),
        .WE  (push_accepted),
        .WA  (write_pointer),
        .WD  ({write_parity, push_descriptor}),
        .RA  (read_pointer),
        .RD  (read_word)
    );

    // ---------------- Output register ----------------

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            pop_valid      <= 1'b0;
            pop_descriptor <= 15'd0;
            parity_error   <= 1'b0;
        end else begin
            pop_valid <= pop_accepted;
            if (pop_accepted) begin
                pop_descriptor <= read_word[14:0];
                parity_error   <= ~(^read_word);
            end
        end
    end

    // ---------------- Checksum ----------------

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n)
            checksum <= 16'd0;
        else if (push_accepted)
            checksum <= {checksum[14:0], checksum[15]} ^ {1'b0, push_descriptor};
    end

endmodule

`default_nettype wire
