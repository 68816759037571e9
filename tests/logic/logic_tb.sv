`timescale 1ns / 1ps

// Self-checking bench of sar_logic around the real-number model with ideal parameters
module logic_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam real COMMON_MODE = 0.9;
    localparam real FULL_SCALE = 2.4;
    localparam real LSB = FULL_SCALE / 1024.0;
    localparam real EDGE_GUARD = 1e-6;
    localparam real NEAR_EDGE = 1e-5;
    localparam logic [9:0] TRIAL_STATE = 10'b1000000000;
    localparam int RANDOM_INPUTS = 24;
    localparam int SWEEP_CODES = 1024;
    localparam int RESET_CASES = 10;
    localparam int SYNC_EDGES = 2;

    logic       CLK = 1'b0;
    logic       RST_N = 1'bx;
    logic       COMP;
    logic       SAMPLE;
    logic       LATCH;
    logic [9:0] DP;
    logic [9:0] DN;
    logic [9:0] DOUT;
    logic       DRDY;
    logic [3:0] TRIMP = 4'd8;
    logic [3:0] TRIMN = 4'd8;
    real        VINP = COMMON_MODE;
    real        VINN = COMMON_MODE;
    real        vin = 0.0;

    sar_logic logic_core (.*);
    eiscap_model front_end (.*);

    always #(HALF_PERIOD) CLK = ~CLK;

    // Results
    int failures = 0;
    int checks = 0;
    int conversions = 0;
    int full_frames = 0;
    int loads = 0;
    int resets_after_start = 0;

    // Reference state, kept by the bench from the clock and reset alone
    bit         armed = 0;
    bit         watching = 0;
    int         frame = 0;
    int         cycle = 0;
    bit         idle = 0;
    int         release_edges = 0;
    real        frame_input;
    int         plan_frame = -1;
    logic [9:0] trials [10];
    logic [9:0] final_code;
    logic [9:0] expected_dout;
    real        load_time = -1.0;
    int         latches_in_cycle = 0;
    int         latches_in_frame = 0;
    int         drdy_rises_in_frame = 0;

    // Stimulus state
    int unsigned random_state = 32'h2545f491;
    real         inputs [64];
    int          input_count;

    task fail(input string what);
        failures++;
        $display("%0.3f ns: %s", $realtime, what);
    endtask

    task expect_bit(input logic actual, input logic expected, input string where, input string name);
        checks++;
        if (actual !== expected)
            fail($sformatf("%s: %s is %b, expected %b", where, name, actual, expected));
    endtask

    task expect_word(input logic [9:0] actual, input logic [9:0] expected, input string where, input string name);
        checks++;
        if (actual !== expected)
            fail($sformatf("%s: %s is %b (%0d), expected %b (%0d)", where, name, actual, actual, expected, expected));
    endtask

    task expect_count(input int actual, input int expected, input string where, input string name);
        checks++;
        if (actual != expected)
            fail($sformatf("%s: %s is %0d, expected %0d", where, name, actual, expected));
    endtask

    task check_known(input string where);
        logic [42:0] outputs;
        checks++;
        outputs = {SAMPLE, LATCH, DP, DN, DOUT, DRDY};
        if ($isunknown(outputs))
            fail($sformatf("%s: unknown output bits in SAMPLE LATCH DP DN DOUT DRDY = %b", where, outputs));
    endtask

    // Ideal converter arithmetic
    function real top_difference(input real value, input logic [9:0] code);
        real held;
        held = (COMMON_MODE + value / 2.0) - (COMMON_MODE - value / 2.0);
        return held + FULL_SCALE * (real'(code) - 512.0) / 1024.0;
    endfunction

    function int ideal_code(input real value);
        int code;
        code = int'($floor(value / LSB)) + 512;
        if (code < 0)
            code = 0;
        if (code > 1023)
            code = 1023;
        return code;
    endfunction

    function bit near_edge(input real value);
        real steps;
        real nearest;
        steps = value / LSB;
        nearest = $floor(steps + 0.5);
        return nearest >= -511.0 && nearest <= 511.0 && (steps - nearest) * LSB < EDGE_GUARD
               && (nearest - steps) * LSB < EDGE_GUARD;
    endfunction

    // The trials of one frame by the sign chain: a bit is kept when TOPP stays below TOPN
    task plan(input real value);
        logic [9:0] decided;
        logic [9:0] trial;
        decided = 10'd0;
        for (int b = 9; b >= 0; b--) begin
            trial = decided;
            trial[b] = 1'b1;
            trials[9 - b] = trial;
            if (top_difference(value, trial) <= 0.0)
                decided = trial;
        end
        final_code = decided;
        frame_input = value;
        plan_frame = frame;
    endtask

    function string phase_name(input bit high);
        if (high)
            return "high phase";
        return "low phase";
    endfunction

    function bit deciding(input int at);
        return at >= 4 && at <= 13;
    endfunction

    // Outputs expected at a point inside a clock phase
    task check_phase(input bit high);
        string where;
        logic [9:0] expected_dp;
        bit reset;
        if (armed) begin
            reset = RST_N === 1'b0;
            where = $sformatf("frame %0d cycle %0d %s", frame, cycle, phase_name(high));
            if (reset)
                where = {where, " in reset"};
            check_known(where);
            if (idle)
                where = {where, " before the first frame"};
            expect_bit(SAMPLE, !idle && cycle < 4, where, "SAMPLE");
            expect_bit(DRDY, !idle && cycle == 14 && !reset, where, "DRDY");
            expect_bit(LATCH, !high && !idle && deciding(cycle) && !reset, where, "LATCH");
            expect_word(DN, ~DP, where, "DN against ~DP");
            expect_word(DOUT, expected_dout, where, "DOUT");
            if (idle || cycle < 4 || cycle == 15) begin
                expect_word(DP, TRIAL_STATE, where, "DP");
            end else begin
                checks++;
                if (plan_frame != frame)
                    fail($sformatf("%s: the bench has no trials for this frame", where));
                else begin
                    expected_dp = cycle == 14 ? final_code : trials[cycle - 4];
                    expect_word(DP, expected_dp, where, $sformatf("DP for input %0.6f V", frame_input));
                end
            end
        end
    endtask

    always @(posedge CLK) #(HALF_PERIOD / 2) check_phase(1);
    always @(negedge CLK) #(HALF_PERIOD / 2) check_phase(0);

    // Frame bookkeeping
    task end_of_frame();
        string where;
        where = $sformatf("frame %0d end", frame);
        expect_count(latches_in_frame, 10, where, "LATCH pulse count");
        expect_count(drdy_rises_in_frame, 1, where, "DRDY rise count");
        full_frames++;
    endtask

    task start_frame();
        frame++;
        cycle = 0;
        latches_in_frame = 0;
        drdy_rises_in_frame = 0;
    endtask

    // Runs before the logic's own update at the same edge, which lands in the NBA region
    always @(posedge CLK)
        if (armed) begin
            expect_count(latches_in_cycle, !idle && deciding(cycle) && RST_N === 1'b1,
                        $sformatf("frame %0d cycle %0d end", frame, cycle), "LATCH pulses in the cycle");
            latches_in_cycle = 0;
            if (RST_N === 1'b1) begin
                if (idle) begin
                    if (release_edges == SYNC_EDGES) begin
                        idle = 0;
                        start_frame();
                    end else begin
                        release_edges++;
                    end
                end else if (cycle == 15) begin
                    end_of_frame();
                    start_frame();
                end else begin
                    cycle++;
                end
                if (!idle && cycle == 4)
                    plan(vin);
                if (!idle && cycle == 14) begin
                    expected_dout = ~final_code;
                    load_time = $realtime;
                    loads++;
                end
            end
        end

    // Reset holds the restore state with SAMPLE low. After release the logic waits
    // for the synchroniser's edges, and the edge after them starts cycle 0.
    always @(negedge RST_N) begin
        if (armed)
            resets_after_start++;
        if (!armed)
            watching <= #1 1'b1;
        armed = 1;
        idle = 1;
        release_edges = 0;
        cycle = 15;
        latches_in_cycle = 0;
        expected_dout = 10'd0;
    end

    // Event checks
    always @(posedge LATCH)
        if (armed) begin
            latches_in_cycle++;
            latches_in_frame++;
            expect_bit(CLK, 1'b0, $sformatf("frame %0d cycle %0d LATCH rise", frame, cycle), "CLK");
            expect_bit(SAMPLE, 1'b0, $sformatf("frame %0d cycle %0d LATCH rise", frame, cycle), "SAMPLE");
        end

    always @(posedge DRDY)
        if (armed) begin
            drdy_rises_in_frame++;
            expect_count(cycle, 14, $sformatf("frame %0d DRDY rise", frame), "cycle");
        end

    always @(DOUT)
        if (armed) begin
            checks++;
            if (RST_N !== 1'b0 && $realtime != load_time)
                fail($sformatf("frame %0d cycle %0d: DOUT changed to %0d, expected a change only as DRDY rises",
                               frame, cycle, DOUT));
        end

    // Armed a little after the first reset, because DN follows DP a delta later
    always @(SAMPLE or LATCH or DP or DN or DOUT or DRDY)
        if (watching)
            check_known($sformatf("frame %0d cycle %0d output change", frame, cycle));

    // Stimulus
    task set_input(input real value);
        vin = value;
        VINP = COMMON_MODE + value / 2.0;
        VINN = COMMON_MODE - value / 2.0;
    endtask

    // The input for the next frame is set just after DRDY rises, while the plates hold the present one
    task convert(input real value);
        if (near_edge(value))
            fail($sformatf("bench error: input %0.9f V is within %0.1e V of a code edge", value, EDGE_GUARD));
        set_input(value);
        @(posedge DRDY);
        #1;
        checks++;
        conversions++;
        if (DOUT !== ideal_code(value))
            fail($sformatf("frame %0d: DOUT is %0d for %0.6f V, expected %0d", frame, DOUT, value, ideal_code(value)));
    endtask

    task add_input(input real value);
        inputs[input_count] = value;
        input_count++;
    endtask

    task wait_for_cycle(input int target);
        do begin
            @(posedge CLK);
            #1;
        end while (idle || cycle != target);
    endtask

    function real uniform_input();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return FULL_SCALE * ((real'(random_state) + 0.5) / 4294967296.0 - 0.5);
    endfunction

    task check_reset_state(input string where);
        expect_bit(SAMPLE, 1'b0, where, "SAMPLE");
        expect_bit(LATCH, 1'b0, where, "LATCH");
        expect_bit(DRDY, 1'b0, where, "DRDY");
        expect_word(DP, TRIAL_STATE, where, "DP");
        expect_word(DN, ~TRIAL_STATE, where, "DN");
        expect_word(DOUT, 10'd0, where, "DOUT");
    endtask

    // Reset in mid-conversion: asserted in the given cycle and phase when it next comes, held
    // for some clock edges and released in a low phase, then one frame converts the given input
    task reset_during(input int at_cycle, input bit low_phase, input int edges, input real value);
        string where;
        if (near_edge(value))
            fail($sformatf("bench error: input %0.9f V is within %0.1e V of a code edge", value, EDGE_GUARD));
        wait_for_cycle(at_cycle);
        set_input(value);
        if (low_phase)
            #(HALF_PERIOD + 9.0);
        else
            #9.0;
        RST_N = 1'b0;
        where = $sformatf("reset at cycle %0d %s", at_cycle, phase_name(!low_phase));
        #0.5 check_reset_state({where, ", just asserted"});
        if (edges == 0) begin
            #6.0;
        end else begin
            repeat (edges) @(posedge CLK);
            @(negedge CLK);
            #20.0;
        end
        check_reset_state({where, ", before release"});
        RST_N = 1'b1;
        @(posedge DRDY);
        #1;
        checks++;
        conversions++;
        if (DOUT !== ideal_code(value))
            fail($sformatf("%s: first frame after release gives DOUT %0d for %0.6f V, expected %0d",
                           where, DOUT, value, ideal_code(value)));
    endtask

    initial begin
        string vcd_path;
        real value;

        // Unknown start, then reset for four cycles, released in a low phase
        repeat (2) @(posedge CLK);
        #5 RST_N = 1'b0;
        set_input(0.1 * LSB);
        repeat (4) @(posedge CLK);
        #(HALF_PERIOD + 10.0) RST_N = 1'b1;
        convert(0.1 * LSB);
        convert(-0.35);
        convert(0.8);

        // Reset in tracking, at each decision phase of interest, during DRDY and in the last cycle
        reset_during(2, 0, 2, 0.4512);
        reset_during(4, 1, 1, -0.4512);
        reset_during(8, 0, 3, 0.7);
        reset_during(8, 1, 2, -0.7);
        reset_during(13, 1, 1, 0.2);
        reset_during(14, 0, 2, -0.2);
        reset_during(14, 1, 1, 1.0);
        reset_during(15, 0, 2, -1.0);
        reset_during(0, 1, 1, 0.05);
        reset_during(10, 1, 0, -0.05);
        convert(0.33);

        // Normal conversions from a frame boundary, dumped for the power bench when asked
        wait_for_cycle(15);
        @(negedge CLK);
        if ($value$plusargs("vcd=%s", vcd_path)) begin
            $dumpfile(vcd_path);
            $dumpvars(0, logic_tb.logic_core);
        end

        // Mid-scale, quarter-scale and other major transitions from both sides
        input_count = 0;
        for (int eighth = -3; eighth <= 3; eighth++)
            if (eighth != 0) begin
                add_input(eighth * 128 * LSB - NEAR_EDGE);
                add_input(eighth * 128 * LSB + NEAR_EDGE);
            end
        for (int steps = -2; steps <= 2; steps++) begin
            add_input(steps * LSB - NEAR_EDGE);
            add_input(steps * LSB + NEAR_EDGE);
        end
        add_input(511 * LSB - NEAR_EDGE);
        add_input(511 * LSB + NEAR_EDGE);
        add_input(-511 * LSB - NEAR_EDGE);
        add_input(-511 * LSB + NEAR_EDGE);
        add_input(1.2 - NEAR_EDGE);
        add_input(-1.2 + NEAR_EDGE);
        for (int i = 0; i < input_count; i++)
            convert(inputs[i]);

        // Overrange at both ends
        convert(1.2);
        convert(-1.2);
        convert(1.25);
        convert(-1.25);
        convert(1.3);
        convert(-1.3);
        convert(2.0);
        convert(-2.0);

        // Random inputs with a fixed seed
        for (int i = 0; i < RANDOM_INPUTS; i++) begin
            do
                value = uniform_input();
            while (near_edge(value));
            convert(value);
        end

        // Every code at the middle of its step
        for (int code = 0; code < SWEEP_CODES; code++)
            convert((code - 511.5) * LSB);

        // End at the same point of a frame as the dump began. The last frame has no
        // LATCH or DRDY left, so its counts are judged here rather than at the next edge.
        wait_for_cycle(15);
        @(negedge CLK);
        end_of_frame();
        checks++;
        if (loads < conversions)
            fail($sformatf("the bench followed %0d loads of DOUT, expected at least %0d", loads, conversions));
        checks++;
        if (resets_after_start != RESET_CASES)
            fail($sformatf("%0d resets after the first, expected %0d", resets_after_start, RESET_CASES));
        $display("conversions = %0d", conversions);
        $display("frames = %0d", full_frames);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // Watchdog
    initial begin
        #(2.0 * HALF_PERIOD * 16 * 1300);
        $fatal(1, "logic bench did not finish");
    end

endmodule
