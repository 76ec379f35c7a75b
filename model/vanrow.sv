`timescale 1ns / 1ps

module vanrow #(
    parameter real T_CLK_RWL        = 0.3707,  // ns, model_match decoder and timing run, tt
    parameter real T_RWL_TRIP       = 0.2601,  // ns, model_match column run, extracted array and sense, tt
    parameter real T_TRIP_DOUT      = 0.2135,  // ns, model_match column run, sense trip to a rising DOUT, tt
    parameter real T_CLK_SAE        = 0.4563,  // ns, model_match decoder and timing run, CLK to SAE, tt
    parameter real T_SAE_DOUT       = 0.4170,  // ns, model_match column run, SAE to a falling DOUT, tt
    parameter real TAU_SLEEP        = 12159.0, // ns, model_match sleep-entry settling, regulator and array, tt
    parameter real TAU_WAKE         = 5.59,    // ns, model_match sleep run, VDDA back to VDD after RET falls, tt
    parameter real VDDA_SLEEP       = 1.0058,  // V, model_match sleep-entry settling, regulator and array, tt
    parameter real V_RETAIN         = 0.85,    // V, hold_snm run at 0.85 V cell supply, the lowest shown to retain
    parameter real T_WAKE           = 10.04,   // ns, model_match wake run, RET falling to ISO falling from a collapsed VDDP, tt
    parameter real T_SETUP_ADDR_DIN = 1.5,     // ns, stated set-up, held by the setup bench at ss_cold
    parameter real T_SETUP_EN_WE    = 4.5,     // ns, stated set-up, held by the setup bench at ss_cold
    parameter real T_HOLD           = 1.0,     // ns, stated hold of every input, held by the hold bench at ff_hot
    parameter real T_RESET_LOW      = 35.0,    // ns, stated RST_N low width in sleep, held by the wake_reset bench on transistors
    parameter real T_RECOVERY       = 4.5      // ns, stated RST_N recovery after a reset in sleep, held by the wake_reset bench on transistors
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic        SLEEP,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT,
    output logic        READY,
    input  real         VREF,
    /* verilator lint_off UNUSEDSIGNAL */
    input  real         IREF,
    /* verilator lint_on UNUSEDSIGNAL */
    input  real         VDD,
    input  real         VSS
);

    // a one comes through the bitline trip, a zero from the latch opening on SAE
    localparam real T_ACCESS_RISE = T_CLK_RWL + T_RWL_TRIP + T_TRIP_DOUT;
    localparam real T_ACCESS_FALL = T_CLK_SAE + T_SAE_DOUT;
    localparam real T_ACCESS_FIRST = T_ACCESS_RISE < T_ACCESS_FALL ? T_ACCESS_RISE : T_ACCESS_FALL;

    // the block runs that give VDDA_SLEEP are made at this reference, and the
    // regulator follows VREF at unity gain
    localparam real VREF_RUN = 1.0;

    localparam real SUPPLY_STEP = 1.0;
    localparam real SETTLED = 1.0e-4;

    // event times are whole picoseconds held as reals in ns, so intervals are
    // compared with half a picosecond in hand, and an input that moves exactly
    // at a stated limit meets it
    localparam real ROUNDING = 0.0005;

    logic RDEN, WREN, RET;

    controller control (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .SLEEP(SLEEP),
        .RDEN(RDEN), .WREN(WREN), .RET(RET), .READY(READY)
    );

    logic [15:0] array [16];

    task automatic lose_data();
        foreach (array[i])
            array[i] = 16'bx;
    endtask

    // array supply, first order towards VDD in active mode and the regulated level in sleep
    real     VDDA = 0.0;
    real     vdda_from = 0.0;
    real     vdda_to = 0.0;
    real     vdda_tau = TAU_WAKE;
    realtime vdda_since = 0.0;
    int      supply_moves = 0;

    function automatic real vdda_at(input realtime t);
        return vdda_to + (vdda_from - vdda_to) * $exp(-(t - vdda_since) / vdda_tau);
    endfunction

    task automatic settle_from_here();
        vdda_from  = vdda_at($realtime);
        vdda_since = $realtime;
        if (RET === 1'b1) begin
            vdda_to  = VREF + VDDA_SLEEP - VREF_RUN;
            vdda_tau = TAU_SLEEP;
        end else begin
            vdda_to  = VDD;
            vdda_tau = TAU_WAKE;
        end
        supply_moves++;
    endtask

    initial settle_from_here();

    always @(RET or VDD or VREF)
        settle_from_here();

    // publish VDDA while it settles, and drop the data whenever it is below retention
    initial begin
        forever begin
            VDDA = vdda_at($realtime);
            if (VDDA - VSS < V_RETAIN)
                lose_data();
            if (VDDA - vdda_to < SETTLED && vdda_to - VDDA < SETTLED) begin
                VDDA = vdda_to;
                @(supply_moves);
            end else begin
                #(SUPPLY_STEP);
            end
        end
    end

    // address and data latches
    logic [3:0]  address;
    logic [15:0] data;

    always_latch begin
        if (!CLK) begin
            address = ADDR;
            data    = DIN;
        end
    end

    function automatic bit too_soon(input realtime since, input real span);
        return $realtime - since < span - ROUNDING;
    endfunction

    // one line for each violation, counted and kept for the benches
    string       instance_path;
    int unsigned violations = 0;
    string       last_violation = "";

    initial instance_path = $sformatf("%m");

    task automatic tell(input string rule, input string pin, input string detail);
        last_violation = $sformatf("vanrow: %s violation on %s at %0.3f ns in %s: %s",
                                   rule, pin, $realtime, instance_path, detail);
        violations++;
        $display("%s", last_violation);
    endtask

    task automatic tell_setup(input string pin, input real ahead, input real limit);
        tell("set-up", pin, $sformatf("changed %0.3f ns before CLK rose, %0.3f ns required", ahead, limit));
    endtask

    task automatic tell_hold(input string pin, input real after);
        tell("hold", pin, $sformatf("changed %0.3f ns after CLK rose, %0.3f ns required", after, T_HOLD));
    endtask

    // a bus is named by its bit where one bit moved, and by its port where several did
    function automatic string pin_name(input string bus, input logic [15:0] moved);
        int count;
        int last;
        count = 0;
        last  = 0;
        foreach (moved[i]) begin
            if (moved[i] === 1'b1) begin
                count++;
                last = i;
            end
        end
        if (count == 1)
            return $sformatf("%s[%0d]", bus, last);
        return bus;
    endfunction

    // last move of each input, for the set-up and hold checks
    realtime addr_moved;
    realtime din_moved;
    realtime en_moved;
    realtime we_moved;

    // and of each bus bit, to name the bits that moved
    realtime     addr_bit_moved [4];
    realtime     din_bit_moved [16];
    logic [3:0]  addr_was;
    logic [15:0] din_was;

    // the gated periphery serves no access until VDDP is back
    realtime ret_fell;

    always @(negedge RET)
        ret_fell = $realtime;

    // reset in sleep, for the stated low width and recovery
    // RET still reads high at the fall of RST_N, because the controller
    // clears it with a non-blocking assignment
    logic    slept_reset = 1'b0;
    logic    pulse_in_sleep = 1'b0;
    logic    recovering = 1'b0;
    logic    reset_short = 1'b0;
    realtime reset_fell;
    realtime reset_rose;

    always @(negedge RST_N) begin
        pulse_in_sleep = RET === 1'b1;
        if (pulse_in_sleep) begin
            slept_reset = 1'b1;
            reset_fell  = $realtime;
        end
    end

    always @(posedge RST_N) begin
        if (pulse_in_sleep) begin
            recovering  = 1'b1;
            reset_short = too_soon(reset_fell, T_RESET_LOW);
            reset_rose  = $realtime;
            if (reset_short)
                tell("reset width", "RST_N", $sformatf("low for %0.3f ns in sleep, %0.3f ns required",
                                                       $realtime - reset_fell, T_RESET_LOW));
        end
    end

    // access of the last rising edge, with its word line up until CLK falls,
    // and whether EN and WE reached the controller's latches there
    realtime    rose;
    logic       reading;
    logic       writing;
    logic [3:0] written;
    logic       en_sampled;
    logic       we_sampled;

    // a later read or a cut word line cancels a read still in flight
    int unsigned outputs = 0;

    function automatic logic [15:0] bits_at(input logic [15:0] value, input logic level);
        foreach (value[i])
            bits_at[i] = value[i] === level;
    endfunction

    task automatic land(input int unsigned ticket, input logic [15:0] value, input logic [15:0] bits);
        if (ticket == outputs)
            DOUT = (DOUT & ~bits) | (value & bits);
    endtask

    // ones land at the rising access and zeros at the falling one; an unknown bit could
    // take either edge, so it lands at the earlier
    task automatic drive_dout(input logic [15:0] value);
        int unsigned ticket;
        outputs++;
        ticket = outputs;
        fork
            #(T_ACCESS_RISE) land(ticket, value, bits_at(value, 1'b1));
            #(T_ACCESS_FALL) land(ticket, value, bits_at(value, 1'b0));
            #(T_ACCESS_FIRST) land(ticket, value, ~bits_at(value, 1'b1) & ~bits_at(value, 1'b0));
        join_none
    endtask

    task automatic spoil_dout();
        outputs++;
        DOUT = 16'bx;
    endtask

    function automatic logic [15:0] word(input logic [3:0] at);
        if ($isunknown(at))
            return 16'bx;
        return array[at];
    endfunction

    task automatic store(input logic [3:0] at, input logic [15:0] value);
        if ($isunknown(at)) begin
            lose_data();
        end else if (VDDA - VSS < V_RETAIN) begin
            array[at] = 16'bx;
        end else begin
            array[at] = value;
        end
    endtask

    // the core sees RDEN and WREN only while RET is low, and an unknown
    // enable is taken as a read and a write of the addressed word at once
    always @(posedge CLK) begin
        logic        read, write;
        logic [3:0]  at;
        logic [15:0] value;
        logic        late;
        logic        en_late, we_late;
        logic [3:0]  addr_late;
        logic [15:0] din_late;

        read  = RDEN & !RET;
        write = WREN & !RET;
        at    = address;
        value = data;
        rose  = $realtime;

        // wake and reset windows, and the width and recovery of a reset in
        // sleep at the first edge after its release
        late = too_soon(ret_fell, T_WAKE)
            || (slept_reset && too_soon(reset_fell, T_RESET_LOW + T_RECOVERY));
        if (recovering && RST_N === 1'b1) begin
            if (reset_short || too_soon(reset_rose, T_RECOVERY))
                late = 1'b1;
            if (too_soon(reset_rose, T_RECOVERY))
                tell("recovery", "RST_N", $sformatf("released %0.3f ns before CLK rose, %0.3f ns required",
                                                    $realtime - reset_rose, T_RECOVERY));
            recovering = 1'b0;
        end

        // set-up checks, with EN counted while READY is high and WE while EN is too
        en_sampled = READY !== 1'b0 && RST_N !== 1'b0;
        we_sampled = en_sampled && EN !== 1'b0;
        en_late    = en_sampled && too_soon(en_moved, T_SETUP_EN_WE);
        we_late    = we_sampled && too_soon(we_moved, T_SETUP_EN_WE);
        if (en_late || we_late) begin
            read  = 1'bx;
            write = 1'bx;
        end
        if (too_soon(addr_moved, T_SETUP_ADDR_DIN))
            at = 4'bx;
        if (too_soon(din_moved, T_SETUP_ADDR_DIN))
            value = 16'bx;

        reading = read !== 1'b0;
        writing = write !== 1'b0;
        written = at;

        // set-up lines, ADDR and DIN only where the access uses them
        foreach (addr_late[i])
            addr_late[i] = too_soon(addr_bit_moved[i], T_SETUP_ADDR_DIN);
        foreach (din_late[i])
            din_late[i] = too_soon(din_bit_moved[i], T_SETUP_ADDR_DIN);
        if (en_late)
            tell_setup("EN", $realtime - en_moved, T_SETUP_EN_WE);
        if (we_late)
            tell_setup("WE", $realtime - we_moved, T_SETUP_EN_WE);
        if ((reading || writing) && too_soon(addr_moved, T_SETUP_ADDR_DIN))
            tell_setup(pin_name("ADDR", 16'(addr_late)), $realtime - addr_moved, T_SETUP_ADDR_DIN);
        if (writing && too_soon(din_moved, T_SETUP_ADDR_DIN))
            tell_setup(pin_name("DIN", din_late), $realtime - din_moved, T_SETUP_ADDR_DIN);

        if (read === 1'b1 && write === 1'b0) begin
            drive_dout(late ? 16'bx : word(at));
        end else if (read === 1'b0 && write === 1'b1) begin
            store(at, late ? 16'bx : value);
        end else if (reading || writing) begin
            store(at, 16'bx);
            drive_dout(16'bx);
        end
    end

    always @(negedge CLK) begin
        reading = 1'b0;
        writing = 1'b0;
    end

    // hold checks: an input that moves too soon after the edge spoils the access taken there
    always @(ADDR) begin
        logic [3:0] moved;
        foreach (moved[i]) begin
            moved[i] = ADDR[i] !== addr_was[i];
            if (moved[i])
                addr_bit_moved[i] = $realtime;
        end
        addr_was   = ADDR;
        addr_moved = $realtime;
        if (too_soon(rose, T_HOLD)) begin
            if (reading)
                spoil_dout();
            if (writing)
                lose_data();
            if (reading || writing)
                tell_hold(pin_name("ADDR", 16'(moved)), $realtime - rose);
        end
    end

    always @(DIN) begin
        logic [15:0] moved;
        foreach (moved[i]) begin
            moved[i] = DIN[i] !== din_was[i];
            if (moved[i])
                din_bit_moved[i] = $realtime;
        end
        din_was   = DIN;
        din_moved = $realtime;
        if (too_soon(rose, T_HOLD) && writing) begin
            store(written, 16'bx);
            tell_hold(pin_name("DIN", moved), $realtime - rose);
        end
    end

    // with EN or WE late the access may or may not have happened
    always @(EN) begin
        en_moved = $realtime;
        if (too_soon(rose, T_HOLD) && en_sampled) begin
            store(written, 16'bx);
            spoil_dout();
            tell_hold("EN", $realtime - rose);
        end
    end

    always @(WE) begin
        we_moved = $realtime;
        if (too_soon(rose, T_HOLD) && we_sampled) begin
            store(written, 16'bx);
            spoil_dout();
            tell_hold("WE", $realtime - rose);
        end
    end

    // reset or RET cuts the word line short in the high phase
    task automatic cut_short();
        if (writing)
            store(written, 16'bx);
        if (reading)
            spoil_dout();
        reading = 1'b0;
        writing = 1'b0;
    endtask

    always @(negedge RST_N or posedge RET) begin
        if (CLK === 1'b1)
            cut_short();
    end

endmodule
