// ----------------------------------------------------------------------
// descriptor_queue_tb.sv  Descriptor queue bench against a cycle model
// ----------------------------------------------------------------------
//
// Drives descriptor_queue with inputs that change at a random time from
// 0.4 to 2.0 ns after each rising edge of CLK, and compares every output
// 0.2 ns after each edge with a cycle model of the bench's own, from the
// first edge that sees reset_n low. Since the reset is asynchronous, the
// outputs are also held to their reset values 0.1 ns after each later
// fall of reset_n. The model stores each pushed descriptor with its
// injected parity error, so only words that a push wrote are ever
// judged. The first mismatch prints BENCH FAIL and ends the run.
//
// Runs, chosen by +test=NAME with +seed=N and +period_ns=P:
//   workload    2000 cycles of random pushes and pops, each at half rate
//   boundaries  directed fills, drains, refused requests, parity errors
//               and resets with the queue in use
//   random      4000 cycles in phases that fill, drain and hover, with
//               parity errors and a reset every few hundred cycles

`timescale 1ns / 1ps
`default_nettype none

module descriptor_queue_tb;

    // ---------------- Settings ----------------

    string test_name      = "workload";
    int    seed           = 1;
    real   period_ns      = 10.0;
    int    cycle_limit    = 5000;

    // ---------------- Design under test ----------------

    logic        CLK                 = 1'b0;
    logic        reset_n             = 1'b1;
    logic        push                = 1'b0;
    logic [14:0] push_descriptor     = 15'd0;
    logic        inject_parity_error = 1'b0;
    logic        pop                 = 1'b0;
    logic        full;
    logic        empty;
    logic [4:0]  level;
    logic        pop_valid;
    logic [14:0] pop_descriptor;
    logic        parity_error;
    logic [15:0] checksum;

    descriptor_queue dut (
        .CLK                 (CLK),
        .reset_n             (reset_n),
        .push                (push),
        .push_descriptor     (push_descriptor),
        .inject_parity_error (inject_parity_error),
        .pop                 (pop),
        .full                (full),
        .empty               (empty),
        .level               (level),
        .pop_valid           (pop_valid),
        .pop_descriptor      (pop_descriptor),
        .parity_error        (parity_error),
        .checksum            (checksum)
    );

    // ---------------- Cycle model ----------------

    logic [15:0] model_store [16];
    int          model_head           = 0;
    int          model_tail           = 0;
    int          model_level          = 0;
    logic        model_pop_valid      = 1'b0;
    logic [14:0] model_pop_descriptor = 15'd0;
    logic        model_parity_error   = 1'b0;
    logic [15:0] model_checksum       = 16'd0;
    logic        checking             = 1'b0;
    logic        model_in_reset       = 1'b0;
    int          cycle                = 0;

    // Counts of what the run exercised, printed at the end
    int          pushes_accepted      = 0;
    int          pushes_refused       = 0;
    int          pops_accepted        = 0;
    int          pops_refused         = 0;
    int          parity_errors        = 0;
    int          resets               = 0;

    always @(posedge CLK) begin
        logic push_ok;
        logic pop_ok;
        cycle = cycle + 1;
        if (!reset_n) begin
            model_head           = 0;
            model_tail           = 0;
            model_level          = 0;
            model_pop_valid      = 1'b0;
            model_pop_descriptor = 15'd0;
            model_parity_error   = 1'b0;
            model_checksum       = 16'd0;
            if (!model_in_reset) resets = resets + 1;
            model_in_reset       = 1'b1;
            checking             = 1'b1;
        end else begin
            model_in_reset = 1'b0;
            push_ok = push && model_level < 16;
            pop_ok  = pop && model_level > 0;
            if (push && !push_ok) pushes_refused = pushes_refused + 1;
            if (pop && !pop_ok)   pops_refused   = pops_refused + 1;
            model_pop_valid = pop_ok;
            if (pop_ok) begin
                model_pop_descriptor = model_store[model_head][14:0];
                model_parity_error   = model_store[model_head][15];
                model_head           = (model_head + 1) % 16;
                pops_accepted        = pops_accepted + 1;
                if (model_parity_error) parity_errors = parity_errors + 1;
            end
            if (push_ok) begin
                model_store[model_tail] = {inject_parity_error, push_descriptor};
                model_tail              = (model_tail + 1) % 16;
                model_checksum          = {model_checksum[14:0], model_checksum[15]}
                                          ^ {1'b0, push_descriptor};
                pushes_accepted         = pushes_accepted + 1;
            end
            model_level = model_level + int'(push_ok) - int'(pop_ok);
        end
    end

    // ---------------- Output check ----------------

    task automatic compare(input string name, input logic [15:0] got, input logic [15:0] expected);
        if (got !== expected) begin
            $display("BENCH FAIL cycle %0d test %s: %s is %h, model %h", cycle, test_name, name, got, expected);
            $finish;
        end
    endtask

    always @(posedge CLK) begin
        #0.2;
        if (checking) begin
            compare("full",           16'(full),           16'(model_level == 16));
            compare("empty",          16'(empty),          16'(model_level == 0));
            compare("level",          16'(level),          16'(model_level));
            compare("pop_valid",      16'(pop_valid),      16'(model_pop_valid));
            compare("pop_descriptor", 16'(pop_descriptor), 16'(model_pop_descriptor));
            compare("parity_error",   16'(parity_error),   16'(model_parity_error));
            compare("checksum",       checksum,            model_checksum);
        end
    end

    // The reset acts at once, so the outputs are judged again just after it falls.
    task automatic compare_reset();
        compare("full after reset",           16'(full),           16'd0);
        compare("empty after reset",          16'(empty),          16'd1);
        compare("level after reset",          16'(level),          16'd0);
        compare("pop_valid after reset",      16'(pop_valid),      16'd0);
        compare("pop_descriptor after reset", 16'(pop_descriptor), 16'd0);
        compare("parity_error after reset",   16'(parity_error),   16'd0);
        compare("checksum after reset",       checksum,            16'd0);
    endtask

    // ---------------- Stimulus ----------------

    // One cycle: wait for the edge, then change the inputs 0.4 to 2.0 ns after it.
    task automatic drive(input logic next_push, input logic next_pop,
                         input logic next_inject, input logic next_reset_n);
        @(posedge CLK);
        #(real'(400 + $urandom_range(1600)) / 1000.0);
        push                = next_push;
        pop                 = next_pop;
        inject_parity_error = next_inject;
        push_descriptor     = 15'($urandom);
        if (reset_n && !next_reset_n) begin
            reset_n = 1'b0;
            #0.1;
            if (checking) compare_reset();
        end
        reset_n = next_reset_n;
    endtask

    function automatic logic chance(input int percent);
        return $urandom_range(99) < percent;
    endfunction

    task automatic hold_reset(input int cycles);
        repeat (cycles) drive(chance(50), chance(50), chance(50), 1'b0);
    endtask

    task automatic run_mix(input int cycles, input int push_percent, input int pop_percent,
                           input int inject_percent);
        repeat (cycles) drive(chance(push_percent), chance(pop_percent), chance(inject_percent), 1'b1);
    endtask

    task automatic run_workload();
        hold_reset(3);
        run_mix(2000, 50, 50, 0);
    endtask

    task automatic run_boundaries();
        // Reset with requests present
        hold_reset(3);
        run_mix(2, 0, 0, 0);
        // Refused pops while empty
        repeat (2) drive(1'b0, 1'b1, 1'b0, 1'b1);
        drive(1'b1, 1'b1, 1'b0, 1'b1);
        drive(1'b0, 1'b1, 1'b0, 1'b1);
        drive(1'b0, 1'b0, 1'b0, 1'b1);
        // Fill, refused pushes while full, pop and push at full
        repeat (16) drive(1'b1, 1'b0, 1'b0, 1'b1);
        repeat (3)  drive(1'b1, 1'b0, 1'b0, 1'b1);
        repeat (3)  drive(1'b1, 1'b1, 1'b0, 1'b1);
        // Drain and refused pops
        repeat (18) drive(1'b0, 1'b1, 1'b0, 1'b1);
        // One entry passing through each cycle
        drive(1'b1, 1'b0, 1'b0, 1'b1);
        repeat (20) drive(1'b1, 1'b1, chance(50), 1'b1);
        drive(1'b0, 1'b1, 1'b0, 1'b1);
        // Parity errors on alternate entries, twice round
        repeat (2) begin
            for (int entry = 0; entry < 16; entry++)
                drive(1'b1, 1'b0, 1'(entry % 2), 1'b1);
            repeat (16) drive(1'b0, 1'b1, 1'b0, 1'b1);
        end
        // Reset with the queue half full, then use it again
        repeat (9) drive(1'b1, chance(30), chance(50), 1'b1);
        hold_reset(1);
        run_mix(6, 100, 0, 0);
        run_mix(8, 0, 100, 0);
        repeat (12) drive(1'b1, 1'b0, 1'b0, 1'b1);
        hold_reset(2);
        run_mix(40, 50, 50, 20);
        // Reset while full
        repeat (20) drive(1'b1, 1'b0, chance(50), 1'b1);
        hold_reset(1);
        run_mix(30, 60, 40, 20);
        run_mix(2, 0, 0, 0);
    endtask

    task automatic run_random();
        hold_reset(2);
        for (int phase = 0; phase < 40; phase++) begin
            case ($urandom_range(3))
                0: run_mix(100, 85, 15, 10);
                1: run_mix(100, 15, 85, 10);
                2: run_mix(100, 50, 50, 10);
                default: begin
                    run_mix(100, 95, 95, 10);
                    hold_reset(1 + $urandom_range(2));
                end
            endcase
        end
    endtask

    // ---------------- Run ----------------

    initial begin
        void'($value$plusargs("test=%s", test_name));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("period_ns=%f", period_ns));
        void'($urandom(seed));
        fork
            forever #(period_ns / 2.0) CLK = ~CLK;
            begin
                #(real'(cycle_limit) * period_ns);
                $display("BENCH FAIL watchdog: test %s still running after %0d cycles", test_name, cycle_limit);
                $finish;
            end
        join_none
        case (test_name)
            "workload":   run_workload();
            "boundaries": run_boundaries();
            "random":     run_random();
            default: begin
                $display("BENCH FAIL unknown test %s", test_name);
                $finish;
            end
        endcase
        @(posedge CLK);
        #1.0;
        if (pushes_accepted == 0 || pops_accepted == 0) begin
            $display("BENCH FAIL test %s accepted no push or no pop", test_name);
            $finish;
        end
        $display("test %s: %0d pushes and %0d pops accepted, %0d and %0d refused, %0d parity errors, %0d resets",
                 test_name, pushes_accepted, pops_accepted, pushes_refused, pops_refused,
                 parity_errors, resets);
        $display("FIGURE cycles %0d", cycle);
        $display("BENCH PASS");
        $finish;
    end

endmodule

`default_nettype wire
