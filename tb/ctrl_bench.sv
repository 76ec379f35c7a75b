`timescale 1ns / 1ps

module ctrl_bench;

    localparam real HALF = 5.0;
    localparam real DRIVE = 2.0;
    localparam real SAMPLE = 4.5;
    localparam real LOSSY_RETAIN = 1.05;

    // stated set-up and hold, and the step inside them that must give X
    localparam real SETUP_ADDR_DIN = 1.5;
    localparam real SETUP_EN_WE = 4.5;
    localparam real HOLD = 1.0;
    localparam real INSIDE = 0.1;

    // RST_N in sleep: stated low width and recovery, and a pulse far too short
    localparam real RESET_WIDTH = 35.0;
    localparam real RECOVERY = 4.5;
    localparam real SHORT_RESET = 2.0;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        EN = 1'b0;
    logic        WE = 1'b0;
    logic        SLEEP = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic [15:0] DIN = 16'd0;
    wire  [15:0] DOUT;
    wire         READY;
    wire  [15:0] lossy_dout;
    wire         lossy_ready;

    real vref = 1.0;
    real iref = 100.0e-9;
    real vdd = 1.8;
    real vss = 0.0;

    vanrow dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .SLEEP(SLEEP),
        .ADDR(ADDR), .DIN(DIN), .DOUT(DOUT), .READY(READY),
        .VREF(vref), .IREF(iref), .VDD(vdd), .VSS(vss)
    );

    // the same macro with a retention supply above the regulated level, so its data is lost in sleep
    vanrow #(.V_RETAIN(LOSSY_RETAIN)) lossy (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .SLEEP(SLEEP),
        .ADDR(ADDR), .DIN(DIN), .DOUT(lossy_dout), .READY(lossy_ready),
        .VREF(vref), .IREF(iref), .VDD(vdd), .VSS(vss)
    );

    logic [15:0] reference [16];
    logic [19:0] expected [$];

    int failures = 0;
    int checks = 0;
    int reset_x = 0;
    bit reset_seen = 1'b0;

    realtime dout_moved = 0.0;
    realtime ret_rose = 0.0;
    realtime reset_fell = 0.0;
    logic [15:0] last_word = 16'bx;

    // DOUT's last move in a read: ones after the rising access, zeros after the falling one
    function automatic real access_time(input logic [15:0] held, input logic [15:0] wanted);
        real rise, fall, last;
        rise = dut.T_CLK_RWL + dut.T_RWL_TRIP + dut.T_TRIP_DOUT;
        fall = dut.T_CLK_SAE + dut.T_SAE_DOUT;
        last = 0.0;
        foreach (wanted[i])
            if (held[i] !== wanted[i] && (wanted[i] ? rise : fall) > last)
                last = wanted[i] ? rise : fall;
        return last;
    endfunction

    function automatic logic [15:0] distinct(input int index);
        return 16'(32'h9E37 * (index + 1));
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0.3f ns", what, $realtime);
    endtask

    always @(DOUT) dout_moved = $realtime;
    always @(posedge dut.control.RET) ret_rose = $realtime;

    // unknown controller outputs from the first reset on
    function automatic int unknown_outputs();
        int count = 0;
        if ($isunknown(dut.control.RDEN)) count++;
        if ($isunknown(dut.control.WREN)) count++;
        if ($isunknown(dut.control.RET)) count++;
        if ($isunknown(dut.control.READY)) count++;
        if ($isunknown(READY)) count++;
        return count;
    endfunction

    always @(dut.control.RDEN or dut.control.WREN or dut.control.RET or dut.control.READY or READY) begin
        if (reset_seen && unknown_outputs() > 0) begin
            reset_x += unknown_outputs();
            $display("FAIL unknown controller output at %0.3f ns", $realtime);
        end
    end

    task automatic sample_unknown(input string what);
        int count;
        count = unknown_outputs();
        if (count > 0) begin
            reset_x += count;
            $display("FAIL %0d unknown outputs, %s, at %0.3f ns", count, what, $realtime);
        end
    endtask

    // every read that the controller makes takes the next expected read
    task automatic read_made();
        logic [3:0]  address;
        logic [15:0] wanted;
        realtime     rose;
        logic [15:0] held;
        rose = $realtime;
        held = DOUT;
        if (expected.size() == 0) begin
            fail("read made with none expected");
            return;
        end
        {address, wanted} = expected.pop_front();
        last_word = wanted;
        fork
            begin
                #(SAMPLE);
                checks++;
                if (DOUT !== wanted)
                    fail($sformatf("read of word %0d gave %h, expected %h", address, DOUT, wanted));
                else if (!$isunknown(wanted) && DOUT !== held
                         && (dout_moved - rose - access_time(held, wanted) > 0.001
                             || dout_moved - rose - access_time(held, wanted) < -0.001))
                    fail($sformatf("read of word %0d moved DOUT %0.3f ns after the edge, expected %0.3f ns",
                                   address, dout_moved - rose, access_time(held, wanted)));
            end
        join_none
    endtask

    always @(posedge CLK) begin
        if (dut.control.RDEN !== 1'b0)
            read_made();
    end

    // one cycle: the inputs set now are taken at the next rising edge
    task automatic clock_cycle();
        #(HALF - DRIVE) CLK = 1'b0;
        #(HALF) CLK = 1'b1;
        #(DRIVE);
    endtask

    task automatic present(input logic en, input logic we, input logic [3:0] address, input logic [15:0] value);
        EN = en;
        WE = we;
        ADDR = address;
        DIN = value;
    endtask

    task automatic read(input logic [3:0] address);
        present(1'b1, 1'b0, address, ~reference[address]);
        expected.push_back({address, reference[address]});
        clock_cycle();
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] value);
        present(1'b1, 1'b1, address, value);
        reference[address] = value;
        clock_cycle();
    endtask

    task automatic idle(input logic we, input logic [3:0] address, input logic [15:0] value);
        present(1'b0, we, address, value);
        clock_cycle();
    endtask

    // checks made at the sampling point of the edge just taken
    task automatic dout_later(input logic [15:0] value, input string what);
        realtime rose;
        rose = $realtime - DRIVE;
        fork
            begin
                #(SAMPLE - DRIVE);
                checks++;
                if (DOUT !== value)
                    fail($sformatf("%s: DOUT %h, expected %h", what, DOUT, value));
                else if (value !== 16'bx && dout_moved > rose)
                    fail($sformatf("%s: DOUT moved after the edge", what));
            end
        join_none
    endtask

    task automatic lossy_later(input logic [15:0] value, input string what);
        fork
            begin
                #(SAMPLE - DRIVE);
                checks++;
                if (lossy_dout !== value)
                    fail($sformatf("%s: DOUT of the lossy macro %h, expected %h", what, lossy_dout, value));
            end
        join_none
    endtask

    // EN with READY low: nothing happens and DOUT holds the last word read
    task automatic refused(input logic we, input logic [3:0] address, input logic [15:0] value, input string what);
        present(1'b1, we, address, value);
        clock_cycle();
        dout_later(last_word, what);
    endtask

    task automatic expect_state(input logic ret, input logic ready, input string what);
        if (dut.control.RET !== ret || READY !== ready)
            fail($sformatf("%s: RET %b READY %b, expected %b %b", what, dut.control.RET, READY, ret, ready));
    endtask

    task automatic expect_outputs(input logic [3:0] outputs, input string what);
        logic [3:0] seen;
        seen = {dut.control.RDEN, dut.control.WREN, dut.control.RET, READY};
        if (seen !== outputs)
            fail($sformatf("%s: RDEN WREN RET READY %b, expected %b", what, seen, outputs));
        sample_unknown(what);
    endtask

    task automatic expect_vdda(input real wanted, input real tolerance, input string what);
        if (dut.VDDA - wanted > tolerance || wanted - dut.VDDA > tolerance)
            fail($sformatf("%s: VDDA %0.4f V, expected %0.4f V", what, dut.VDDA, wanted));
    endtask

    task automatic wait_until(input realtime time_ns);
        /* verilator lint_off ZERODLY */
        if (time_ns > $realtime)
            #(time_ns - $realtime);
        /* verilator lint_on ZERODLY */
    endtask

    task automatic march(input logic [15:0] zero);
        for (int i = 0; i < 16; i++)
            write(4'(i), zero);
        for (int i = 0; i < 16; i++) begin
            read(4'(i));
            write(4'(i), ~zero);
        end
        for (int i = 0; i < 16; i++) begin
            read(4'(i));
            write(4'(i), zero);
        end
        for (int i = 15; i >= 0; i--) begin
            read(4'(i));
            write(4'(i), ~zero);
        end
        for (int i = 15; i >= 0; i--) begin
            read(4'(i));
            write(4'(i), zero);
        end
        for (int i = 0; i < 16; i++)
            read(4'(i));
    endtask

    // one cycle in which one input moves at an offset from the rising edge, negative before it
    typedef enum {ADDR_PIN, DIN_PIN, EN_PIN, WE_PIN} input_pin;

    task automatic cycle_moving(input input_pin pin, input logic [15:0] value, input real offset);
        realtime moved;
        moved = $realtime - DRIVE + 2.0 * HALF + offset;
        fork
            clock_cycle();
            begin
                wait_until(moved);
                case (pin)
                    ADDR_PIN: ADDR = value[3:0];
                    DIN_PIN:  DIN = value;
                    EN_PIN:   EN = value[0];
                    WE_PIN:   WE = value[0];
                endcase
            end
        join
    endtask

    // an access that may or may not have happened leaves DOUT and the word unknown
    task automatic spoilt(input logic [3:0] address, input string what);
        reference[address] = 16'bx;
        dout_later(16'bx, what);
        last_word = 16'bx;
    endtask

    // violation lines of both models since the last look, by their counts and last lines
    int unsigned dut_lines = 0;
    int unsigned lossy_lines = 0;

    function automatic bit names(input string line, input string rule, input string pin);
        string start;
        start = {"vanrow: ", rule, " violation on ", pin, " at "};
        return line.len() > start.len() && line.substr(0, start.len() - 1) == start;
    endfunction

    task automatic heard(input string model, input int lines, input string line, input int wanted,
                         input string rule, input string pin, input string what);
        if (lines != wanted)
            fail($sformatf("%s: violation lines from %s %0d, expected %0d (last: %s)", what, model, lines, wanted, line));
        else if (wanted == 1 && !names(line, rule, pin))
            fail($sformatf("%s: %s printed \"%s\", expected a %s violation on %s", what, model, line, rule, pin));
    endtask

    task automatic expect_lines(input int wanted, input string rule, input string pin, input string what);
        heard("dut", dut.violations - dut_lines, dut.last_violation, wanted, rule, pin, what);
        heard("lossy", lossy.violations - lossy_lines, lossy.last_violation, wanted, rule, pin, what);
        dut_lines = dut.violations;
        lossy_lines = lossy.violations;
    endtask

    task automatic violation(input string rule, input string pin, input string what);
        expect_lines(1, rule, pin, what);
    endtask

    task automatic no_violation(input string what);
        expect_lines(0, "", "", what);
    endtask

    // every word read as unknown, then written again
    task automatic refill();
        foreach (reference[i])
            reference[i] = 16'bx;
        for (int i = 0; i < 16; i++)
            read(4'(i));
        for (int i = 0; i < 16; i++)
            write(4'(i), distinct(i));
    endtask

    // sleep with the clock running, RET high for the last of three cycles
    task automatic enter_sleep(input string what);
        SLEEP = 1'b1;
        repeat (3)
            idle(1'b0, 4'd0, 16'h0000);
        expect_state(1'b1, 1'b0, what);
    endtask

    // reset pulse with the clock running, released a recovery before an edge
    task automatic reset_running(input real width, input real recovery);
        int      cycles;
        realtime edge_at;
        cycles = 1;
        while (cycles * 2.0 * HALF < width + recovery + DRIVE)
            cycles++;
        edge_at = $realtime - DRIVE + cycles * 2.0 * HALF;
        fork
            repeat (cycles)
                clock_cycle();
            begin
                wait_until(edge_at - recovery - width);
                RST_N = 1'b0;
                SLEEP = 1'b0;
                reset_fell = $realtime;
                wait_until(edge_at - recovery);
                RST_N = 1'b1;
            end
        join
    endtask

    // reset pulse with the clock stopped low, which restarts a recovery after release
    task automatic reset_stopped(input real width, input real recovery);
        #(HALF - DRIVE) CLK = 1'b0;
        #(2.0 * HALF);
        reset_fell = $realtime;
        RST_N = 1'b0;
        SLEEP = 1'b0;
        wait_until(reset_fell + width);
        RST_N = 1'b1;
        #(recovery) CLK = 1'b1;
        #(DRIVE);
    endtask

    // the stated window after RST_N fell in sleep, with half a picosecond for rounding
    function automatic bit in_reset_window(input realtime edge_at);
        return edge_at < reset_fell + RESET_WIDTH + RECOVERY - 0.0005;
    endfunction

    function automatic realtime next_edge();
        return $realtime - DRIVE + 2.0 * HALF;
    endfunction

    // idle cycles until the next edge is past the window
    task automatic idle_past_window();
        while (in_reset_window(next_edge()))
            idle(1'b0, 4'd0, 16'h0000);
    endtask

    // idle cycles up to the last edge inside the window, and a read there that must give X
    task automatic read_window_end(input logic [3:0] address);
        while (in_reset_window(next_edge() + 2.0 * HALF))
            idle(1'b0, 4'd0, 16'h0000);
        if (!in_reset_window(next_edge()))
            fail("no edge inside the reset window");
        present(1'b1, 1'b0, address, 16'h0000);
        expected.push_back({address, 16'bx});
        clock_cycle();
    endtask

    // a read presented in sleep and made at the first edge after a reset pulse
    task automatic read_after_reset(input logic [3:0] address, input logic [15:0] wanted,
                                    input real width, input real recovery, input bit stopped,
                                    input string what);
        enter_sleep({"sleep before a ", what});
        present(1'b1, 1'b0, address, 16'h0000);
        expected.push_back({address, wanted});
        if (stopped)
            reset_stopped(width, recovery);
        else
            reset_running(width, recovery);
        expect_state(1'b0, 1'b1, {"read after a ", what});
    endtask

    initial begin
        realtime stopped;
        realtime woke;
        real sleep_level;

        foreach (reference[i])
            reference[i] = 16'bx;
        sleep_level = dut.VDDA_SLEEP;

        // power-up reset with CLK low, then let VDDA settle to VDD
        #1.0 RST_N = 1'b0;
        #0.5 reset_seen = 1'b1;
        expect_outputs(4'b0001, "reset from power-up");
        #1.5 RST_N = 1'b1;
        #1.0 expect_outputs(4'b0001, "after reset release");
        wait_until(200.0);
        expect_vdda(vdd, 0.001, "active supply");
        CLK = 1'b1;
        #(DRIVE);

        // writes and reads of every word
        for (int i = 0; i < 16; i++)
            write(4'(i), distinct(i));
        for (int i = 0; i < 16; i++) begin
            read(4'(i));
            lossy_later(distinct(i), "lossy macro before sleep");
        end

        // idle cycles and EN low hold DOUT and the array
        idle(1'b0, 4'd3, 16'h0000);
        dout_later(distinct(15), "DOUT held after a read");
        idle(1'b1, 4'd3, 16'hFFFF);
        dout_later(distinct(15), "DOUT held with EN low and WE high");
        idle(1'b0, 4'd7, 16'h5555);
        write(4'd4, 16'h0FF0);
        dout_later(distinct(15), "DOUT held through a write");
        read(4'd3);
        read(4'd4);
        read(4'd4);
        write(4'd4, distinct(4));
        read(4'd4);
        idle(1'b0, 4'd0, 16'h0000);

        // sleep entry: the read presented with SLEEP completes, the write one edge later is dropped
        // and DOUT holds the word read
        SLEEP = 1'b1;
        read(4'd5);
        expect_state(1'b0, 1'b0, "edge that samples SLEEP");
        refused(1'b1, 4'd6, ~distinct(6), "write one edge after SLEEP");
        expect_state(1'b1, 1'b0, "edge after SLEEP");
        expect_vdda(vdd, 0.001, "array supply at RET");

        // clock running in sleep
        refused(1'b0, 4'd6, 16'h0000, "read in sleep");
        expect_state(1'b1, 1'b0, "clock running in sleep");
        refused(1'b1, 4'd2, ~distinct(2), "write in sleep");
        expect_state(1'b1, 1'b0, "clock running in sleep");
        EN = 1'b0;

        // clock stopped low, inputs moving
        #(HALF - DRIVE) CLK = 1'b0;
        stopped = $realtime;
        repeat (4) begin
            #20.0 EN = !EN;
            WE = !WE;
            ADDR = ADDR + 4'd5;
            expect_outputs(4'b0010, "clock stopped low in sleep");
        end
        wait_until(ret_rose + dut.TAU_SLEEP);
        expect_vdda(sleep_level + (vdd - sleep_level) * $exp(-1.0), 0.001, "one time constant into sleep");
        wait_until(ret_rose + 8.0 * dut.TAU_SLEEP);
        expect_vdda(sleep_level, 0.001, "eight time constants into sleep");
        expect_outputs(4'b0010, "end of the stopped clock");

        // clock restarted in sleep, then wake
        EN = 1'b1;
        WE = 1'b0;
        ADDR = 4'd1;
        #(HALF) CLK = 1'b1;
        #(DRIVE);
        dout_later(last_word, "read with the clock restarted in sleep");
        expect_state(1'b1, 1'b0, "clock restarted in sleep");
        SLEEP = 1'b0;
        refused(1'b0, 4'd1, 16'h0000, "read at the wake edge");
        woke = $realtime - DRIVE;
        expect_state(1'b0, 1'b0, "wake edge");
        refused(1'b1, 4'd6, ~distinct(6), "write in the wake count");
        expect_state(1'b0, 1'b0, "wake count 1");
        refused(1'b0, 4'd6, 16'h0000, "read in the wake count");
        expect_state(1'b0, 1'b0, "wake count 2");
        refused(1'b1, 4'd7, ~distinct(7), "write in the wake count");
        expect_state(1'b0, 1'b0, "wake count 3");
        refused(1'b1, 4'd8, ~distinct(8), "write at the end of the wake count");
        expect_state(1'b0, 1'b1, "wake count 4");
        read(4'd6);
        expect_state(1'b0, 1'b1, "first access after wake");
        wait_until(woke + 10.0 * dut.TAU_WAKE);
        expect_vdda(vdd, 0.001, "array supply after wake");

        // data held through sleep; lost where the retention supply is above the regulated level
        for (int i = 0; i < 16; i++) begin
            read(4'(i));
            lossy_later(16'bx, "lossy macro after sleep");
        end

        // reset in the high phase of a write: that word is lost, the others stay
        EN = 1'b1;
        WE = 1'b1;
        ADDR = 4'd9;
        DIN = ~distinct(9);
        #(HALF - DRIVE) CLK = 1'b0;
        #(HALF) CLK = 1'b1;
        #1.5 RST_N = 1'b0;
        reference[9] = 16'bx;
        #0.2 expect_outputs(4'b0001, "reset with CLK high in a write");
        #0.3 RST_N = 1'b1;
        expect_outputs(4'b0001, "released with CLK high");
        for (int i = 0; i < 16; i++)
            read(4'(i));
        write(4'd9, distinct(9));
        read(4'd9);

        // reset with CLK low while the enable latch is open
        EN = 1'b1;
        WE = 1'b0;
        ADDR = 4'd2;
        DIN = 16'h0000;
        expected.push_back({4'd2, reference[2]});
        #(HALF - DRIVE) CLK = 1'b0;
        #1.0 expect_outputs(4'b1001, "latch open before reset");
        #0.5 RST_N = 1'b0;
        #0.5 expect_outputs(4'b0001, "reset with CLK low");
        #1.0 RST_N = 1'b1;
        #0.5 expect_outputs(4'b1001, "released with CLK low");
        #1.5 CLK = 1'b1;
        #(DRIVE);
        expect_outputs(4'b1001, "read after reset with CLK low");

        // ADDR at its set-up and 0.1 ns inside it, on reads and writes
        no_violation("accesses, sleep, wake and resets while awake");
        present(1'b1, 1'b0, 4'd2, 16'h0000);
        expected.push_back({4'd3, reference[3]});
        cycle_moving(ADDR_PIN, 16'd3, -SETUP_ADDR_DIN);
        no_violation("read with ADDR at its set-up");
        present(1'b1, 1'b0, 4'd2, 16'h0000);
        expected.push_back({4'd3, 16'bx});
        cycle_moving(ADDR_PIN, 16'd3, -(SETUP_ADDR_DIN - INSIDE));
        violation("set-up", "ADDR[0]", "read with ADDR inside its set-up");
        present(1'b1, 1'b1, 4'd4, 16'h3C3C);
        cycle_moving(ADDR_PIN, 16'd5, -SETUP_ADDR_DIN);
        no_violation("write with ADDR at its set-up");
        reference[5] = 16'h3C3C;
        read(4'd4);
        read(4'd5);
        present(1'b1, 1'b1, 4'd4, 16'hC3C3);
        cycle_moving(ADDR_PIN, 16'd5, -(SETUP_ADDR_DIN - INSIDE));
        violation("set-up", "ADDR[0]", "write with ADDR inside its set-up");
        present(1'b0, 1'b0, 4'd2, 16'h0000);
        cycle_moving(ADDR_PIN, 16'd3, -(SETUP_ADDR_DIN - INSIDE));
        present(1'b0, 1'b0, 4'd2, 16'h0000);
        cycle_moving(DIN_PIN, 16'hFFFF, -(SETUP_ADDR_DIN - INSIDE));
        no_violation("idle cycles with ADDR and DIN inside their set-up");
        refill();

        // ADDR at its hold and 0.1 ns inside it
        no_violation("words written again");
        present(1'b1, 1'b0, 4'd6, 16'h0000);
        expected.push_back({4'd6, reference[6]});
        cycle_moving(ADDR_PIN, 16'd7, HOLD);
        no_violation("read with ADDR at its hold");
        present(1'b1, 1'b0, 4'd6, 16'h0000);
        expected.push_back({4'd6, 16'bx});
        cycle_moving(ADDR_PIN, 16'd7, HOLD - INSIDE);
        violation("hold", "ADDR[0]", "read with ADDR inside its hold");
        present(1'b1, 1'b1, 4'd8, 16'h0F0F);
        cycle_moving(ADDR_PIN, 16'd9, HOLD);
        no_violation("write with ADDR at its hold");
        reference[8] = 16'h0F0F;
        read(4'd8);
        read(4'd9);
        present(1'b1, 1'b1, 4'd8, 16'hF0F0);
        cycle_moving(ADDR_PIN, 16'd9, HOLD - INSIDE);
        violation("hold", "ADDR[0]", "write with ADDR inside its hold");
        refill();

        // DIN at its set-up and hold, and 0.1 ns inside them
        no_violation("words written again");
        present(1'b1, 1'b1, 4'd10, 16'h0000);
        cycle_moving(DIN_PIN, 16'hA5A5, -SETUP_ADDR_DIN);
        no_violation("write with DIN at its set-up");
        reference[10] = 16'hA5A5;
        present(1'b1, 1'b1, 4'd11, 16'h0000);
        cycle_moving(DIN_PIN, 16'h5A5A, -(SETUP_ADDR_DIN - INSIDE));
        violation("set-up", "DIN", "write with DIN inside its set-up");
        reference[11] = 16'bx;
        present(1'b1, 1'b1, 4'd12, 16'h1234);
        cycle_moving(DIN_PIN, 16'hEDCB, HOLD);
        no_violation("write with DIN at its hold");
        reference[12] = 16'h1234;
        present(1'b1, 1'b1, 4'd13, 16'h4321);
        cycle_moving(DIN_PIN, 16'hBCDE, HOLD - INSIDE);
        violation("hold", "DIN", "write with DIN inside its hold");
        reference[13] = 16'bx;
        for (int i = 10; i < 14; i++)
            read(4'(i));

        // EN at its set-up and hold, and 0.1 ns inside them
        no_violation("words read back");
        present(1'b0, 1'b0, 4'd14, 16'h0000);
        expected.push_back({4'd14, reference[14]});
        cycle_moving(EN_PIN, 16'd1, -SETUP_EN_WE);
        no_violation("read with EN at its set-up");
        present(1'b0, 1'b0, 4'd15, 16'h0000);
        expected.push_back({4'd15, 16'bx});
        cycle_moving(EN_PIN, 16'd1, -(SETUP_EN_WE - INSIDE));
        violation("set-up", "EN", "read with EN inside its set-up");
        reference[15] = 16'bx;
        present(1'b1, 1'b0, 4'd0, 16'h0000);
        expected.push_back({4'd0, reference[0]});
        cycle_moving(EN_PIN, 16'd0, HOLD);
        no_violation("read with EN at its hold");
        present(1'b1, 1'b0, 4'd1, 16'h0000);
        expected.push_back({4'd1, 16'bx});
        cycle_moving(EN_PIN, 16'd0, HOLD - INSIDE);
        violation("hold", "EN", "read with EN inside its hold");
        reference[1] = 16'bx;
        read(4'd14);
        read(4'd15);
        read(4'd0);
        read(4'd1);

        // WE at its set-up and hold, and 0.1 ns inside them
        read(4'd2);
        no_violation("words read back");
        present(1'b1, 1'b0, 4'd3, 16'h6666);
        cycle_moving(WE_PIN, 16'd1, -SETUP_EN_WE);
        no_violation("write with WE at its set-up");
        reference[3] = 16'h6666;
        dout_later(last_word, "write with WE at its set-up");
        present(1'b1, 1'b0, 4'd4, 16'h9999);
        cycle_moving(WE_PIN, 16'd1, -(SETUP_EN_WE - INSIDE));
        violation("set-up", "WE", "write with WE inside its set-up");
        spoilt(4'd4, "WE inside its set-up");
        read(4'd2);
        present(1'b1, 1'b1, 4'd5, 16'h7777);
        cycle_moving(WE_PIN, 16'd0, HOLD);
        no_violation("write with WE at its hold");
        reference[5] = 16'h7777;
        dout_later(last_word, "write with WE at its hold");
        present(1'b1, 1'b1, 4'd6, 16'h8888);
        cycle_moving(WE_PIN, 16'd0, HOLD - INSIDE);
        violation("hold", "WE", "write with WE inside its hold");
        spoilt(4'd6, "WE inside its hold");
        for (int i = 3; i < 7; i++)
            read(4'(i));
        for (int i = 0; i < 16; i++)
            write(4'(i), distinct(i));
        no_violation("words read back and written again");

        // reset in sleep at the stated width and recovery, with the clock running and stopped low
        read_after_reset(4'd3, reference[3], RESET_WIDTH, RECOVERY, 1'b0, "reset of the stated width");
        no_violation("reset of the stated width");
        read_after_reset(4'd8, reference[8], RESET_WIDTH, RECOVERY, 1'b1, "reset of the stated width, clock stopped");
        no_violation("reset of the stated width, clock stopped");

        // a short reset in sleep gives X up to the end of the stated window, and one line
        read_after_reset(4'd4, 16'bx, SHORT_RESET, RECOVERY, 1'b0, "short reset");
        violation("reset width", "RST_N", "short reset");
        read_window_end(4'd4);
        read(4'd4);
        read_after_reset(4'd9, 16'bx, SHORT_RESET, RECOVERY, 1'b1, "short reset, clock stopped");
        violation("reset width", "RST_N", "short reset, clock stopped");
        idle_past_window();
        read(4'd9);
        enter_sleep("sleep before a short reset and a write");
        present(1'b1, 1'b1, 4'd7, ~distinct(7));
        reset_running(SHORT_RESET, RECOVERY);
        violation("reset width", "RST_N", "short reset and a write");
        reference[7] = 16'bx;
        idle_past_window();
        read(4'd7);
        write(4'd7, distinct(7));
        read(4'd7);

        // low width and recovery at their stated values and 0.1 ns inside them, with the other
        // 0.1 ns long so that the edge never falls inside the window
        no_violation("words read after a short reset");
        read_after_reset(4'd10, reference[10], RESET_WIDTH, RECOVERY + INSIDE, 1'b0, "reset at the stated width");
        no_violation("reset at the stated width");
        read_after_reset(4'd11, 16'bx, RESET_WIDTH - INSIDE, RECOVERY + INSIDE, 1'b0, "reset inside the stated width");
        violation("reset width", "RST_N", "reset inside the stated width");
        read_after_reset(4'd12, reference[12], RESET_WIDTH + INSIDE, RECOVERY, 1'b0, "reset at the stated recovery");
        no_violation("reset at the stated recovery");
        read_after_reset(4'd13, 16'bx, RESET_WIDTH + INSIDE, RECOVERY - INSIDE, 1'b0, "reset inside the stated recovery");
        violation("recovery", "RST_N", "reset inside the stated recovery");
        for (int i = 10; i < 14; i++)
            read(4'(i));

        // March C- with a solid and a checkerboard background
        march(16'h0000);
        march(16'h5555);
        idle(1'b0, 4'd0, 16'h0000);
        idle(1'b0, 4'd0, 16'h0000);
        no_violation("March C-");

        if (expected.size() != 0) begin
            failures += expected.size();
            $display("FAIL %0d expected reads never made", expected.size());
        end
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("reset_x = %0d", reset_x);
        $finish;
    end

endmodule
