`timescale 1ns / 1ps

module controller_tb;

    localparam real HALF = 5.0;

    logic CLK = 1'b0;
    logic RST_N;
    logic EN = 1'b0;
    logic WE = 1'b0;
    logic SLEEP = 1'b0;
    wire  RDEN, WREN, RET, READY;

    int passed = 0;
    int failed = 0;
    int unknown = 0;
    int resets = 0;
    bit reset_seen = 1'b0;

    controller dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .SLEEP(SLEEP),
        .RDEN(RDEN), .WREN(WREN), .RET(RET), .READY(READY)
    );

    task automatic expect_outputs(input logic rden, wren, ret, ready, input string what);
        if ({RDEN, WREN, RET, READY} === {rden, wren, ret, ready}) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t: RDEN %b WREN %b RET %b READY %b, expected %b %b %b %b",
                     what, $realtime, RDEN, WREN, RET, READY, rden, wren, ret, ready);
        end
    endtask

    // drive the next edge's inputs in the high phase, run one cycle, check after the edge
    task automatic cycle(input logic en, we, sleep,
                         input logic rden, wren, ret, ready, input string what);
        EN = en;
        WE = we;
        SLEEP = sleep;
        #(HALF - 3.0) CLK = 1'b0;
        #HALF CLK = 1'b1;
        #2.0 expect_outputs(rden, wren, ret, ready, what);
        #1.0;
    endtask

    // a level seen 2 ns after the rising edge must hold until the falling edge
    always @(negedge RST_N) resets++;

    always @(posedge CLK) begin : high_phase
        logic [3:0] seen;
        int resets_seen;
        #2.0 seen = {RDEN, WREN, RET, READY};
        resets_seen = resets;
        #2.5 if (CLK && RST_N && reset_seen && resets == resets_seen) begin
            if ({RDEN, WREN, RET, READY} === seen) begin
                passed++;
            end else begin
                failed++;
                $display("FAIL outputs moved while CLK high at %0t: %b then %b",
                         $realtime, seen, {RDEN, WREN, RET, READY});
            end
        end
    end

    always @(RDEN or WREN or RET or READY) begin
        if (reset_seen && (^{RDEN, WREN, RET, READY}) === 1'bx) begin
            unknown++;
            $display("FAIL unknown output at %0t: RDEN %b WREN %b RET %b READY %b",
                     $realtime, RDEN, WREN, RET, READY);
        end
    end

    initial begin
        // reset from power-up, CLK low and no edge yet
        #1.0 RST_N = 1'b0;
        #2.0 reset_seen = 1'b1;
        expect_outputs(0, 0, 0, 1, "reset from power-up");
        #2.0 RST_N = 1'b1;
        #1.0 expect_outputs(0, 0, 0, 1, "after reset release");
        #(HALF - 3.0) CLK = 1'b1;
        #3.0;

        // accesses
        cycle(0, 0, 0, 0, 0, 0, 1, "idle");
        cycle(0, 1, 0, 0, 0, 0, 1, "idle with WE");
        cycle(1, 0, 0, 1, 0, 0, 1, "read");
        cycle(1, 0, 0, 1, 0, 0, 1, "second read");
        cycle(1, 1, 0, 0, 1, 0, 1, "write");
        cycle(1, 0, 0, 1, 0, 0, 1, "read after write");
        cycle(1, 1, 0, 0, 1, 0, 1, "write after read");
        cycle(0, 0, 0, 0, 0, 0, 1, "idle after write");

        // sleep entry: the read sampled with SLEEP completes, the next write is dropped
        cycle(1, 0, 1, 1, 0, 0, 0, "read at the edge that samples SLEEP");
        cycle(1, 1, 1, 0, 0, 1, 0, "write one edge after SLEEP");
        cycle(1, 0, 1, 0, 0, 1, 0, "read in sleep");

        // clock stopped low in sleep
        EN = 1'b1;
        WE = 1'b0;
        #(HALF - 3.0) CLK = 1'b0;
        repeat (4) begin
            #20.0 EN = !EN;
            #5.0 expect_outputs(0, 0, 1, 0, "clock stopped low in sleep");
        end
        EN = 1'b1;
        #1.0 CLK = 1'b1;
        #2.0 expect_outputs(0, 0, 1, 0, "clock restarted in sleep");
        #1.0;

        // wake: RET falls at once, READY four cycles later, EN ignored meanwhile
        cycle(1, 0, 0, 0, 0, 0, 0, "wake edge");
        cycle(1, 0, 0, 0, 0, 0, 0, "wake count 1");
        cycle(1, 1, 0, 0, 0, 0, 0, "wake count 2");
        cycle(1, 0, 0, 0, 0, 0, 0, "wake count 3");
        cycle(1, 1, 0, 0, 0, 0, 1, "wake count 4, write ignored");
        cycle(1, 0, 0, 1, 0, 0, 1, "first read after wake");
        cycle(1, 1, 0, 0, 1, 0, 1, "first write after wake");

        // one-cycle SLEEP pulse: no retention, same wake count
        cycle(0, 0, 1, 0, 0, 0, 0, "SLEEP pulse");
        cycle(1, 0, 0, 0, 0, 0, 0, "pulse released");
        cycle(1, 0, 0, 0, 0, 0, 0, "pulse count 1");
        cycle(1, 0, 0, 0, 0, 0, 0, "pulse count 2");
        cycle(1, 0, 0, 0, 0, 0, 0, "pulse count 3");
        cycle(1, 1, 0, 0, 0, 0, 1, "pulse count 4");
        cycle(1, 1, 0, 0, 1, 0, 1, "write after pulse");

        // SLEEP again during the wake count
        cycle(0, 0, 1, 0, 0, 0, 0, "sleep before rewake");
        cycle(0, 0, 1, 0, 0, 1, 0, "retention before rewake");
        cycle(1, 0, 0, 0, 0, 0, 0, "rewake edge");
        cycle(1, 0, 0, 0, 0, 0, 0, "rewake count 1");
        cycle(1, 0, 1, 0, 0, 0, 0, "SLEEP during wake count");
        cycle(1, 0, 1, 0, 0, 1, 0, "retention from wake count");
        cycle(1, 0, 0, 0, 0, 0, 0, "wake edge again");
        cycle(1, 0, 0, 0, 0, 0, 0, "count 1 again");
        cycle(1, 0, 0, 0, 0, 0, 0, "count 2 again");
        cycle(1, 0, 0, 0, 0, 0, 0, "count 3 again");
        cycle(1, 0, 0, 0, 0, 0, 1, "count 4 again");
        cycle(1, 0, 0, 1, 0, 0, 1, "read after second wake");

        // reset with CLK high during a write
        cycle(1, 1, 0, 0, 1, 0, 1, "write before reset");
        RST_N = 1'b0;
        #1.5 expect_outputs(0, 0, 0, 1, "reset with CLK high, write");
        RST_N = 1'b1;
        #1.5 expect_outputs(0, 0, 0, 1, "released with CLK high");
        cycle(1, 0, 0, 1, 0, 0, 1, "read after reset with CLK high");

        // reset with CLK high in retention
        cycle(0, 0, 1, 0, 0, 0, 0, "sleep before reset");
        cycle(1, 0, 1, 0, 0, 1, 0, "retention before reset");
        RST_N = 1'b0;
        #1.5 expect_outputs(0, 0, 0, 1, "reset with CLK high, retention");
        #1.5 CLK = 1'b0;
        #2.0 expect_outputs(0, 0, 0, 1, "reset held, CLK low");
        EN = 1'b0;
        SLEEP = 1'b0;
        RST_N = 1'b1;
        #3.0 CLK = 1'b1;
        #2.0 expect_outputs(0, 0, 0, 1, "first edge after reset in retention");
        #1.0;
        cycle(1, 1, 0, 0, 1, 0, 1, "write after reset in retention");

        // reset with CLK low while the latch is open
        EN = 1'b1;
        WE = 1'b0;
        #2.0 CLK = 1'b0;
        #1.5 expect_outputs(1, 0, 0, 1, "latch open before reset");
        RST_N = 1'b0;
        #1.5 expect_outputs(0, 0, 0, 1, "reset with CLK low, latch open");
        RST_N = 1'b1;
        #2.0 CLK = 1'b1;
        #2.0 expect_outputs(1, 0, 0, 1, "read after reset with CLK low");
        #1.0;

        // reset with the clock stopped low in retention
        cycle(0, 0, 1, 0, 0, 0, 0, "sleep before stopped reset");
        cycle(0, 0, 1, 0, 0, 1, 0, "retention before stopped reset");
        #(HALF - 3.0) CLK = 1'b0;
        #20.0 expect_outputs(0, 0, 1, 0, "clock stopped before reset");
        RST_N = 1'b0;
        #1.5 expect_outputs(0, 0, 0, 1, "reset with clock stopped low");
        SLEEP = 1'b0;
        EN = 1'b1;
        WE = 1'b1;
        #10.0 RST_N = 1'b1;
        #10.0 CLK = 1'b1;
        #2.0 expect_outputs(0, 1, 0, 1, "write after stopped reset");
        #1.0;
        cycle(0, 0, 0, 0, 0, 0, 1, "idle at the end");

        #10.0;
        failed += unknown;
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "controller bench failed");
        $finish;
    end

endmodule
