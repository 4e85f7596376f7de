module jamtank_sequencer #(
    parameter int SYNC_STAGES = 2,
    parameter int BIAS_CYCLES = 8,
    parameter int SETTLE_CYCLES = 2,
    parameter int READY_CYCLES = 4
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic settle,
    output logic core_en,
    output logic ready
);

    localparam int CORE_CYCLES = SETTLE_CYCLES > READY_CYCLES ? SETTLE_CYCLES : READY_CYCLES;
    localparam int LAST_COUNT = BIAS_CYCLES + CORE_CYCLES;
    localparam int COUNT_BITS = $clog2(LAST_COUNT + 1);

    localparam logic [COUNT_BITS-1:0] CORE_START = COUNT_BITS'(BIAS_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] SETTLE_STOP = COUNT_BITS'(BIAS_CYCLES + SETTLE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] READY_START = COUNT_BITS'(BIAS_CYCLES + READY_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] COUNT_END = COUNT_BITS'(LAST_COUNT);

    // en shares the asynchronous clear with rst_n, so a low en clears every
    // flop with the clock stopped, the count included. always_comb is used
    // because it runs after the flops start at time zero, and an assign that
    // settles first leaves them at x under a reset held with no clock.
    logic clear_n;
    always_comb clear_n = rst_n & en;

    // enable synchronizer
    // en is already the clear, so the first stage shifts in a one. It is the
    // only flop whose input is high when the clear is released.
    logic [SYNC_STAGES-1:0] sync;
    logic [SYNC_STAGES:0]   sync_next;

    always_comb sync_next = {sync, 1'b1};

    always_ff @(posedge clk_ref or negedge clear_n) begin
        if (!clear_n) sync <= '0;
        else          sync <= sync_next[SYNC_STAGES-1:0];
    end

    assign bias_en = sync[SYNC_STAGES-1];

    // wake-up count
    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge clk_ref or negedge clear_n) begin
        if (!clear_n)                               count <= '0;
        else if (bias_en && count != COUNT_END)     count <= count + 1'b1;
    end

    // settle takes the last synchronizer stage's input, so it rises on the
    // same edge as bias_en, and once bias_en is high nothing sets it again.
    always_ff @(posedge clk_ref or negedge clear_n) begin
        if (!clear_n) begin
            settle  <= 1'b0;
            core_en <= 1'b0;
            ready   <= 1'b0;
        end else if (!bias_en) begin
            settle <= sync_next[SYNC_STAGES-1];
        end else begin
            if (count == CORE_START)  core_en <= 1'b1;
            if (count == SETTLE_STOP) settle  <= 1'b0;
            if (count == READY_START) ready   <= 1'b1;
        end
    end

endmodule
