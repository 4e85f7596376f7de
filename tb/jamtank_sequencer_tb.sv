`timescale 1ns / 1ps

module jamtank_sequencer_tb;

    localparam int SYNC_STAGES = 2;
    localparam int BIAS_CYCLES = 8;
    localparam int SETTLE_CYCLES = 2;
    localparam int READY_CYCLES = 4;
    localparam realtime PERIOD = 31.25;

    // clk_ref edges from the first rising edge after en, on which each output changes
    localparam int BIAS_EDGE = SYNC_STAGES;
    localparam int CORE_EDGE = BIAS_EDGE + BIAS_CYCLES;
    localparam int SETTLE_EDGE = CORE_EDGE + SETTLE_CYCLES;
    localparam int READY_EDGE = CORE_EDGE + READY_CYCLES;
    localparam int LAST_EDGE = SETTLE_EDGE > READY_EDGE ? SETTLE_EDGE : READY_EDGE;

    // every check samples 1 ps after the event that triggers it, once the zero-delay
    // logic has settled, so no stimulus may change within 0.1 ns of a clock edge
    localparam realtime STROBE = 0.001;
    localparam realtime TOLERANCE = 0.0005;
    localparam realtime GUARD = 0.1;
    localparam realtime TIME_LIMIT = 100000.0;

    int failures = 0;
    int level_checks = 0;
    int timing_checks = 0;
    string case_name = "reset";

    logic clk_ref = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic bias_en;
    logic settle;
    logic core_en;
    logic ready;

    jamtank_sequencer #(
        .SYNC_STAGES   (SYNC_STAGES),
        .BIAS_CYCLES   (BIAS_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .READY_CYCLES  (READY_CYCLES)
    ) dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .en      (en),
        .bias_en (bias_en),
        .settle  (settle),
        .core_en (core_en),
        .ready   (ready)
    );

    // real-number model
    real  freq_hz;
    real  kvco_hz_per_v;
    real  amplitude_vpp;
    real  model_ready_ns;
    logic amplitude_ok;
    logic settled;

    jamtank_model #(
        .PARAMETERS   ("tb/jamtank_model_tt.params"),
        .SYNC_STAGES  (SYNC_STAGES),
        .BIAS_CYCLES  (BIAS_CYCLES),
        .READY_CYCLES (READY_CYCLES)
    ) model (
        .clk_ref       (clk_ref),
        .en            (en),
        .bias_en       (bias_en),
        .settle        (settle),
        .core_en       (core_en),
        // lowest band at the top of the tune range, where the tank starts slowest
        .band          (3'b111),
        .vtune         (1.0),
        .freq_hz       (freq_hz),
        .kvco_hz_per_v (kvco_hz_per_v),
        .amplitude_vpp (amplitude_vpp),
        .amplitude_ok  (amplitude_ok),
        .settled       (settled),
        .ready_ns      (model_ready_ns)
    );

    // The model counts from en alone, so its wake-up time is compared only where rst_n
    // was already high when en rose.
    realtime en_rise_time = -1.0;
    int model_checks = 0;

    always @(posedge en) en_rise_time = rst_n === 1'b1 ? $realtime : -1.0;
    always @(posedge rst_n) en_rise_time = -1.0;

    always @(posedge ready) begin
        #(STROBE);
        model_checks++;
        if (amplitude_ok !== 1'b1)
            fail($sformatf("ready rose with the model's tank at %.3f Vpp, below its flag", amplitude_vpp));
        if (settled !== 1'b1)
            fail("ready rose before the model's tank settled");
        if (en_rise_time >= 0.0 && (model_ready_ns - ($realtime - STROBE - en_rise_time) > TOLERANCE ||
                                    ($realtime - STROBE - en_rise_time) - model_ready_ns > TOLERANCE))
            fail($sformatf("ready %.3f ns after en, the model's count gives %.3f ns",
                           $realtime - STROBE - en_rise_time, model_ready_ns));
    end

    always @(negedge en) begin
        #(STROBE);
        if (amplitude_ok !== 1'b0) fail("the model's amplitude flag stayed high with en low");
    end

    // clock
    bit clock_running = 1'b1;
    realtime last_edge = 0.0;

    initial forever begin
        wait (clock_running);
        clk_ref = 1'b1;
        last_edge = $realtime;
        #(PERIOD / 2) clk_ref = 1'b0;
        #(PERIOD / 2);
    end

    // reference
    int edges = 0;
    logic [3:0] seen;
    logic [3:0] expected;

    always @(posedge clk_ref or negedge en or negedge rst_n)
        if (en !== 1'b1 || rst_n !== 1'b1) edges <= 0;
        else if (edges < LAST_EDGE)        edges <= edges + 1;

    always_comb seen = {ready, core_en, settle, bias_en};

    always_comb begin
        expected[0] = edges >= BIAS_EDGE;
        expected[1] = edges >= BIAS_EDGE && edges < SETTLE_EDGE;
        expected[2] = edges >= CORE_EDGE;
        expected[3] = edges >= READY_EDGE;
    end

    // edge records
    int rises_seen[4];
    int rises_expected[4];
    realtime rise_time[4];
    realtime settle_fall_time = -1.0;

    for (genvar index = 0; index < 4; index++) begin : edge_record
        initial begin
            rises_seen[index] = 0;
            rises_expected[index] = 0;
            rise_time[index] = -1.0;
        end

        always @(posedge seen[index]) begin
            rises_seen[index]++;
            rise_time[index] = $realtime;
        end

        always @(posedge expected[index]) rises_expected[index]++;
    end

    always @(negedge settle) settle_fall_time = $realtime;

    // checks
    function automatic string output_name(input int index);
        case (index)
            0:       return "bias_en";
            1:       return "settle";
            2:       return "core_en";
            default: return "ready";
        endcase
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("%.3f ns, %s: %s", $realtime, case_name, message);
    endtask

    task automatic check_levels();
        level_checks++;
        for (int index = 0; index < 4; index++) begin
            if (seen[index] !== expected[index])
                fail($sformatf("%s expected %b, seen %b", output_name(index),
                               expected[index], seen[index]));
            if (rises_seen[index] != rises_expected[index])
                fail($sformatf("%s expected %0d rising edges since the last check, seen %0d",
                               output_name(index), rises_expected[index], rises_seen[index]));
            rises_seen[index] = 0;
            rises_expected[index] = 0;
        end
    endtask

    always @(posedge clk_ref or negedge clk_ref or en or rst_n or seen or expected) begin
        #(STROBE);
        check_levels();
    end

    task automatic check_edge(input string name, input realtime seen_time, input int edge_number,
                              input realtime first_edge, input realtime start,
                              input bit bounded);
        realtime expected_time;
        realtime difference;
        expected_time = first_edge + (edge_number - 1) * PERIOD;
        difference = seen_time - expected_time;
        if (seen_time < 0.0)
            fail($sformatf("%s expected at %.3f ns, none seen", name, expected_time));
        else if (difference > TOLERANCE || difference < -TOLERANCE)
            fail($sformatf("%s expected at %.3f ns, seen at %.3f ns", name, expected_time,
                           seen_time));
        else if (bounded && seen_time - start > edge_number * PERIOD + TOLERANCE)
            fail($sformatf("%s expected at most %.3f ns after the start, seen %.3f ns", name,
                           edge_number * PERIOD, seen_time - start));
    endtask

    // wake-up timing
    // call this just after en or rst_n has risen; with bounded set the clock must be
    // running, and each delay from the start is also held to its worst case
    task automatic check_wake_up(input bit bounded);
        realtime start;
        realtime first_edge;

        start = $realtime;
        for (int index = 0; index < 4; index++) rise_time[index] = -1.0;
        settle_fall_time = -1.0;

        @(posedge clk_ref) first_edge = $realtime;
        repeat (LAST_EDGE) @(posedge clk_ref);
        #(STROBE);
        timing_checks++;

        check_edge("bias_en rise", rise_time[0], BIAS_EDGE, first_edge, start, bounded);
        check_edge("settle rise", rise_time[1], BIAS_EDGE, first_edge, start, bounded);
        check_edge("core_en rise", rise_time[2], CORE_EDGE, first_edge, start, bounded);
        check_edge("settle fall", settle_fall_time, SETTLE_EDGE, first_edge, start, bounded);
        check_edge("ready rise", rise_time[3], READY_EDGE, first_edge, start, bounded);
    endtask

    // stimulus
    task automatic guard_phase(input string what);
        realtime phase;
        phase = $realtime - last_edge;
        if (clock_running && (phase < GUARD || phase > PERIOD - GUARD))
            $fatal(1, "%s at %.3f ns lands on a clock edge", what, $realtime);
    endtask

    task automatic set_en(input logic level);
        guard_phase("en change");
        en = level;
    endtask

    task automatic set_rst_n(input logic level);
        guard_phase("rst_n change");
        rst_n = level;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk_ref);
    endtask

    task automatic after_edge(input realtime offset);
        @(posedge clk_ref);
        #(offset);
    endtask

    task automatic stop_clock();
        @(negedge clk_ref) clock_running = 1'b0;
        #(PERIOD / 2);
    endtask

    // the first rising edge comes at once
    task automatic start_clock();
        clock_running = 1'b1;
    endtask

    // samples the levels while the clock is stopped, when no event triggers a check
    task automatic idle(input realtime duration, input int samples);
        repeat (samples) begin
            #(duration / samples);
            check_levels();
        end
    endtask

    task automatic wake_up(input realtime offset);
        after_edge(offset);
        set_en(1'b1);
        check_wake_up(1'b1);
    endtask

    task automatic power_down(input realtime offset, input int low_cycles);
        after_edge(offset);
        set_en(1'b0);
        cycles(low_cycles);
    endtask

    task automatic drop(input int phase_edge, input realtime offset, input int low_cycles);
        case_name = $sformatf("en dropped after edge %0d", phase_edge);
        after_edge(3.0);
        set_en(1'b1);
        cycles(phase_edge - 1);
        after_edge(offset);
        set_en(1'b0);
        cycles(low_cycles);
        wake_up(7.0);
        power_down(5.0, 3);
    endtask

    // en goes low for width, starting offset after edge phase_edge of the count (edge 0
    // is the en rise itself, 3 ns after a clock edge), and the count must start again
    task automatic runt(input int phase_edge, input realtime offset, input realtime width);
        case_name = $sformatf("runt of %.2f ns after edge %0d", width, phase_edge);
        after_edge(3.0);
        set_en(1'b1);
        if (phase_edge == 0) begin
            #(offset - 3.0);
        end else begin
            cycles(phase_edge - 1);
            after_edge(offset);
        end
        set_en(1'b0);
        #(width);
        set_en(1'b1);
        check_wake_up(1'b1);
        power_down(5.0, 3);
    endtask

    task automatic reset_pulse(input int phase_edge, input realtime offset, input realtime width);
        case_name = $sformatf("rst_n low for %.2f ns after edge %0d", width, phase_edge);
        after_edge(3.0);
        set_en(1'b1);
        cycles(phase_edge - 1);
        after_edge(offset);
        set_rst_n(1'b0);
        #(width);
        set_rst_n(1'b1);
        check_wake_up(1'b1);
        power_down(5.0, 3);
    endtask

    // watchdog
    initial begin
        #(TIME_LIMIT);
        $fatal(1, "simulation passed %.0f ns without finishing", TIME_LIMIT);
    end

    initial begin
        // reset
        cycles(4);
        after_edge(7.0);
        set_rst_n(1'b1);
        cycles(3);

        // normal wake-up, en just after a clock edge
        case_name = "normal wake-up";
        wake_up(0.5);
        cycles(4);

        // wake-up again after power-down, at other phases
        case_name = "wake-up after power-down";
        power_down(11.0, 6);
        wake_up(17.0);
        cycles(2);
        power_down(29.0, 2);
        wake_up(30.75);
        power_down(5.0, 3);

        // en dropping mid-sequence
        drop(1, 20.0, 4);
        drop(6, 20.0, 5);
        drop(11, 4.0, 5);
        drop(13, 30.0, 1);

        // runts during synchronization
        runt(0, 9.0, 0.2);
        runt(0, 9.0, 31.25);
        runt(1, 9.0, 1.0);
        runt(1, 9.0, 100.0);
        runt(1, 29.5, 2.5);

        // runts in the bias phase
        runt(3, 29.0, 3.0);
        runt(5, 9.0, 0.2);
        runt(5, 9.0, 1.0);
        runt(5, 9.0, 31.25);
        runt(5, 9.0, 100.0);
        runt(9, 9.0, 40.0);

        // runts between core_en and ready
        runt(11, 9.0, 0.2);
        runt(11, 9.0, 1.0);
        runt(11, 9.0, 31.25);
        runt(11, 9.0, 100.0);
        runt(12, 29.0, 3.0);
        runt(13, 9.0, 0.2);

        // runts after ready
        runt(20, 9.0, 0.2);
        runt(20, 9.0, 1.0);
        runt(20, 9.0, 31.25);
        runt(20, 9.0, 100.0);
        runt(20, 30.0, 40.0);

        // clock stopped after en falls
        case_name = "clock stopped while en is low";
        wake_up(4.0);
        power_down(8.0, 2);
        stop_clock();
        idle(400.0, 8);
        start_clock();
        cycles(3);
        wake_up(6.0);

        // en falls and rises with no clock
        case_name = "en low with the clock stopped";
        stop_clock();
        #50.0 set_en(1'b0);
        idle(300.0, 6);
        set_en(1'b1);
        idle(200.0, 4);
        fork
            check_wake_up(1'b0);
            #100.0 start_clock();
        join

        // runt with no clock
        case_name = "runt with the clock stopped";
        stop_clock();
        #40.0 set_en(1'b0);
        #1.0 set_en(1'b1);
        idle(150.0, 3);
        fork
            check_wake_up(1'b0);
            #50.0 start_clock();
        join
        power_down(5.0, 3);

        // rst_n asserted mid-sequence
        reset_pulse(6, 12.0, 70.0);
        reset_pulse(12, 20.0, 2.0);
        reset_pulse(20, 9.0, 0.2);

        // rst_n with the clock stopped
        case_name = "rst_n low with the clock stopped";
        wake_up(14.0);
        stop_clock();
        #30.0 set_rst_n(1'b0);
        idle(200.0, 4);
        fork
            begin
                #60.0 set_rst_n(1'b1);
                check_wake_up(1'b0);
            end
            #100.0 start_clock();
        join

        // rst_n released while en is low
        case_name = "rst_n released with en low";
        after_edge(10.0);
        set_rst_n(1'b0);
        power_down(5.0, 2);
        after_edge(20.0);
        set_rst_n(1'b1);
        cycles(LAST_EDGE + 2);
        wake_up(2.0);

        cycles(2);
        if (level_checks == 0 || timing_checks == 0 || model_checks == 0)
            $fatal(1, "%0d level checks, %0d timing checks and %0d model checks ran", level_checks,
                   timing_checks, model_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
