`timescale 1ns / 1ps

module jamtank_sequencer_reset_tb;

    localparam int CASES = 9;
    localparam int SAMPLES = 15;
    localparam int MINIMUM_EDGES = 8;
    localparam realtime PERIOD = 31.25;

    localparam realtime DRIVE_TIME = 2.0;
    localparam realtime START_TIME = 150.0;
    localparam realtime EN_TIME = 300.0;
    localparam realtime RELEASE_TIME = 360.0;
    localparam realtime STOP_TIME = 480.0;

    localparam int STOPPED = 0;
    localparam int FROM_ZERO = 1;
    localparam int FROM_DRIVE = 2;

    // the last case holds its inputs low from before time zero, so they make no event at
    // time zero and its flops are cleared only if the clear settles after they start
    logic [CASES-1:0] clk_ref = {1'b0, {(CASES - 1){1'bx}}};
    logic [CASES-1:0] rst_n = {1'b0, {(CASES - 1){1'bx}}};
    logic [CASES-1:0] en = {1'b0, {(CASES - 1){1'bx}}};
    logic [CASES-1:0] en_in_reset;
    wire  [CASES-1:0] bias_en;
    wire  [CASES-1:0] settle;
    wire  [CASES-1:0] core_en;
    wire  [CASES-1:0] ready;

    bit [CASES-1:0] running = '0;
    int clock_mode[CASES];
    int clock_edges[CASES];
    int samples_taken = 0;
    int unknowns = 0;

    // one sequencer for each power-up case
    for (genvar index = 0; index < CASES; index++) begin : power_up_case
        jamtank_sequencer dut (
            .clk_ref (clk_ref[index]),
            .rst_n   (rst_n[index]),
            .en      (en[index]),
            .bias_en (bias_en[index]),
            .settle  (settle[index]),
            .core_en (core_en[index]),
            .ready   (ready[index])
        );

        initial clock_edges[index] = 0;

        // a stopped clock keeps its power-up level until the generator takes it
        initial forever begin
            wait (running[index]);
            clk_ref[index] = 1'b1;
            #(PERIOD / 2) clk_ref[index] = 1'b0;
            #(PERIOD / 2);
        end

        always @(posedge clk_ref[index]) clock_edges[index]++;
    end

    task automatic power_up(input int index, input logic reset_level, input logic en_level,
                            input logic clock_level, input logic en_reset_level,
                            input int mode);
        rst_n[index] = reset_level;
        en[index] = en_level;
        clk_ref[index] = clock_level;
        en_in_reset[index] = en_reset_level;
        clock_mode[index] = mode;
        if (mode == FROM_ZERO) running[index] = 1'b1;
    endtask

    task automatic count_unknown(input int index, input string name, input logic level,
                                 input string phase);
        if (level !== 1'b0 && level !== 1'b1) begin
            unknowns++;
            $display("%.3f ns, case %0d, %s: %s is %b", $realtime, index, phase, name, level);
        end
    endtask

    task automatic sample_at(input realtime at, input string phase);
        if (at < $realtime) $fatal(1, "sample time %.3f ns is already past", at);
        #(at - $realtime);
        for (int index = 0; index < CASES; index++) begin
            count_unknown(index, "bias_en", bias_en[index], phase);
            count_unknown(index, "settle", settle[index], phase);
            count_unknown(index, "core_en", core_en[index], phase);
            count_unknown(index, "ready", ready[index], phase);
        end
        samples_taken++;
    endtask

    initial begin
        // power-up levels: rst_n, en, clk_ref, en under reset, clock under reset
        power_up(0, 1'b0, 1'b0, 1'b0, 1'b0, STOPPED);
        power_up(1, 1'b0, 1'b0, 1'b0, 1'b0, FROM_ZERO);
        power_up(2, 1'bx, 1'bx, 1'bx, 1'b0, STOPPED);
        power_up(3, 1'bx, 1'bx, 1'bx, 1'b0, FROM_DRIVE);
        power_up(4, 1'bz, 1'bz, 1'bz, 1'b0, STOPPED);
        power_up(5, 1'bz, 1'bz, 1'bx, 1'bz, FROM_DRIVE);
        power_up(6, 1'bx, 1'b1, 1'bx, 1'b1, FROM_DRIVE);
        power_up(7, 1'b0, 1'bx, 1'bx, 1'bx, STOPPED);
        power_up(8, 1'b0, 1'b0, 1'b0, 1'b0, STOPPED);

        // reset driven
        #(DRIVE_TIME);
        rst_n = '0;
        en = en_in_reset;
        for (int index = 0; index < CASES; index++)
            if (clock_mode[index] == FROM_DRIVE) running[index] = 1'b1;

        sample_at(3.0, "reset, clock as at power-up");
        sample_at(20.0, "reset, clock as at power-up");
        sample_at(70.0, "reset, clock as at power-up");
        sample_at(140.0, "reset, clock as at power-up");

        // every clock running under reset
        #(START_TIME - $realtime);
        running = '1;
        sample_at(170.0, "reset, clock running");
        sample_at(230.0, "reset, clock running");
        sample_at(290.0, "reset, clock running");

        #(EN_TIME - $realtime);
        en = '0;
        sample_at(320.0, "reset, en low, clock running");
        sample_at(350.0, "reset, en low, clock running");

        // reset released with en low
        #(RELEASE_TIME - $realtime);
        rst_n = '1;
        sample_at(370.0, "en low, clock running");
        sample_at(420.0, "en low, clock running");
        sample_at(470.0, "en low, clock running");

        #(STOP_TIME - $realtime);
        running = '0;
        sample_at(530.0, "en low, clock stopped");
        sample_at(560.0, "en low, clock stopped");
        sample_at(590.0, "en low, clock stopped");

        if (samples_taken != SAMPLES)
            $fatal(1, "%0d samples taken, %0d expected", samples_taken, SAMPLES);
        for (int index = 0; index < CASES; index++)
            if (clock_edges[index] < MINIMUM_EDGES)
                $fatal(1, "case %0d saw %0d clock edges, at least %0d expected", index,
                       clock_edges[index], MINIMUM_EDGES);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
