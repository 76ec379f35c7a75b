`timescale 1ns / 1ps

module model_read;

    parameter real SUPPLY = 1.8;
    localparam real HALF = 5.0;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        EN = 1'b0;
    logic        WE = 1'b0;
    logic        SLEEP = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic [15:0] DIN = 16'h0000;
    wire  [15:0] DOUT;
    wire         READY;
    real         VREF = 1.0;
    real         IREF = 100.0e-9;
    real         VDD = SUPPLY;
    real         VSS = 0.0;

    vanrow dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .SLEEP(SLEEP),
        .ADDR(ADDR), .DIN(DIN), .DOUT(DOUT), .READY(READY),
        .VREF(VREF), .IREF(IREF), .VDD(VDD), .VSS(VSS)
    );

`include "model_match_params.svh"

    int      errors = 0;
    int      reads = 0;
    realtime worst = -1.0;
    realtime worst_rise = -1.0;
    realtime worst_fall = -1.0;

    // inputs move 1 ns after the rising edge, for the next edge
    task automatic cycle(input logic rst_n, en, we, input logic [3:0] address, input logic [15:0] data);
        #1.0;
        RST_N = rst_n;
        EN = en;
        WE = we;
        ADDR = address;
        DIN = data;
        #(HALF - 1.0) CLK = 1'b0;
        #HALF CLK = 1'b1;
    endtask

    // from this edge until DOUT holds the word, within the cycle, for the rising and the
    // falling bits apart; every bit must change
    task automatic time_read(input logic [3:0] address, input logic [15:0] data);
        realtime     start;
        real         landed [16];
        logic [15:0] held;
        start = $realtime;
        held = DOUT;
        foreach (landed[i])
            landed[i] = -1.0;
        reads++;
        if (DOUT !== ~data) begin
            errors++;
            $display("model_read: DOUT %h before the read of word %0d, expected %h", DOUT, address, ~data);
        end
        fork : wait_for_data
            begin
                while (DOUT !== data) begin
                    @(DOUT);
                    foreach (landed[i])
                        if (DOUT[i] === data[i] && held[i] !== data[i])
                            landed[i] = $realtime - start;
                    held = DOUT;
                end
                if ($realtime - start > worst)
                    worst = $realtime - start;
                foreach (landed[i]) begin
                    if (data[i] && landed[i] > worst_rise)
                        worst_rise = landed[i];
                    if (!data[i] && landed[i] > worst_fall)
                        worst_fall = landed[i];
                end
                disable wait_for_data;
            end
            begin
                #(2.0 * HALF - 0.5);
                errors++;
                $display("model_read: word %0d read %h, expected %h", address, DOUT, data);
                disable wait_for_data;
            end
        join
    endtask

    initial begin
        #(HALF) CLK = 1'b1;
        repeat (2) cycle(1'b0, 1'b0, 1'b0, 4'd0, 16'h0000);

        // the array supply rises from zero with the wake time constant before it holds data
        repeat (40) cycle(1'b1, 1'b0, 1'b0, 4'd0, 16'h0000);
        cycle(1'b1, 1'b1, 1'b1, 4'd14, 16'haaaa);
        cycle(1'b1, 1'b1, 1'b1, 4'd15, 16'h5555);
        cycle(1'b1, 1'b1, 1'b0, 4'd14, 16'h0000);
        cycle(1'b1, 1'b1, 1'b0, 4'd15, 16'h0000);
        fork
            time_read(4'd15, 16'h5555);
        join_none
        cycle(1'b1, 1'b1, 1'b0, 4'd14, 16'h0000);
        fork
            time_read(4'd14, 16'haaaa);
        join_none
        cycle(1'b1, 1'b0, 1'b0, 4'd0, 16'h0000);
        cycle(1'b1, 1'b0, 1'b0, 4'd0, 16'h0000);

        $display("model_read_errors = %0d", errors);
        $display("model_reads = %0d", reads);
        if (worst >= 0.0)
            $display("model_access_ns = %.4f", worst);
        if (worst_rise >= 0.0)
            $display("model_rise_ns = %.4f", worst_rise);
        if (worst_fall >= 0.0)
            $display("model_fall_ns = %.4f", worst_fall);
        $finish;
    end

endmodule
