module jamtank_sequencer #(
    parameter int SYNC_STAGES = 2,
    parameter int BIAS_CYCLES = 4,
    parameter int CORE_CYCLES = 8
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic core_en,
    output logic ready
);

    localparam int LAST_COUNT = BIAS_CYCLES + CORE_CYCLES;
    localparam int COUNT_BITS = $clog2(LAST_COUNT + 1);

    localparam logic [COUNT_BITS-1:0] CORE_START = COUNT_BITS'(BIAS_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] READY_START = COUNT_BITS'(LAST_COUNT - 1);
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

    always_ff @(posedge clk_ref or negedge clear_n) begin
        if (!clear_n) sync <= '0;
        else          sync <= {sync[SYNC_STAGES-2:0], 1'b1};
    end

    assign bias_en = sync[SYNC_STAGES-1];

    // wake-up count
    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge clk_ref or negedge clear_n) begin
        if (!clear_n)                               count <= '0;
        else if (bias_en && count != COUNT_END)     count <= count + 1'b1;
    end

    always_ff @(posedge clk_ref or negedge clear_n) begin
        if (!clear_n) begin
            core_en <= 1'b0;
            ready   <= 1'b0;
        end else if (bias_en) begin
            if (count == CORE_START)  core_en <= 1'b1;
            if (count == READY_START) ready   <= 1'b1;
        end
    end

endmodule
