module controller (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic WE,
    input  logic SLEEP,
    output logic RDEN,
    output logic WREN,
    output logic RET,
    output logic READY
);

    logic       sleep_sampled;
    logic [1:0] wake_count;
    logic       accept;

    // sleep and wake sequence
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            sleep_sampled <= 1'b0;
            RET           <= 1'b0;
            READY         <= 1'b1;
            wake_count    <= 2'd0;
        end else begin
            sleep_sampled <= SLEEP;
            RET           <= SLEEP & sleep_sampled;
            READY         <= !SLEEP && (READY || (!sleep_sampled && wake_count == 2'd3));
            if (SLEEP || READY)
                wake_count <= 2'd0;
            else if (!sleep_sampled)
                wake_count <= wake_count + 2'd1;
        end
    end

    // enable latches, open while CLK is low
    // READY is never high while RET is, so READY alone blocks both; RET is
    // left out of the latch input to keep one gate before the latch
    assign accept = EN & READY;

    always_latch begin
        if (!RST_N) begin
            RDEN <= 1'b0;
            WREN <= 1'b0;
        end else if (!CLK) begin
            RDEN <= accept & !WE;
            WREN <= accept & WE;
        end
    end

endmodule
