`timescale 1ns / 1ps

// Reset test of sar_logic: unknown outputs during and after reset
module reset_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam int FRAMES = 2;
    localparam int SYNC_EDGES = 2;
    localparam logic [9:0] TRIAL_STATE = 10'b1000000000;

    // Decisions for the two frames after release, bit 9 first. Because a bit
    // is kept on COMP low and DOUT = ~D, each frame's DOUT equals its pattern.
    localparam logic [10*FRAMES-1:0] PATTERNS = {10'b1100011011, 10'b0101100110};

    logic       CLK = 1'b0;
    logic       RST_N = 1'bx;
    logic       COMP = 1'bx;
    logic       SAMPLE;
    logic       LATCH;
    logic [9:0] DP;
    logic [9:0] DN;
    logic [9:0] DOUT;
    logic       DRDY;

    int unknown_outputs = 0;
    int frame_errors = 0;
    int latch_pulses = 0;

    sar_logic dut (.*);

    always #(HALF_PERIOD) CLK = ~CLK;

    // A zero-width glitch on LATCH shows up here as an extra pulse
    always @(posedge LATCH)
        latch_pulses++;

    // Count X and Z bits on every output
    task automatic check_known(input string where);
        logic [42:0] outputs;
        int unknown;
        outputs = {SAMPLE, LATCH, DP, DN, DOUT, DRDY};
        unknown = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        if (unknown != 0)
            $display("%0t ns %s: %0d unknown output bits", $time, where, unknown);
        unknown_outputs += unknown;
    endtask

    task automatic frame_check(input bit condition, input string what, input int frame, input int cycle);
        if (!condition) begin
            frame_errors++;
            $display("%0t ns frame %0d cycle %0d: %s", $time, frame, cycle, what);
        end
    endtask

    // Restore state, held in reset and for the synchroniser's edges after release
    task automatic check_idle(input string where);
        check_known(where);
        frame_check(SAMPLE === 1'b0, {where, ": SAMPLE"}, -1, 15);
        frame_check(LATCH === 1'b0, {where, ": LATCH"}, -1, 15);
        frame_check(DRDY === 1'b0, {where, ": DRDY"}, -1, 15);
        frame_check(DP === TRIAL_STATE && DN === ~TRIAL_STATE, {where, ": DP or DN not in trial state"}, -1, 15);
        frame_check(DOUT === 10'd0, {where, ": DOUT"}, -1, 15);
    endtask

    task automatic idle_cycle(input int edge_count);
        #(HALF_PERIOD / 2) check_idle($sformatf("release edge %0d, high phase", edge_count));
        #(HALF_PERIOD) check_idle($sformatf("release edge %0d, low phase", edge_count));
        #(HALF_PERIOD / 2);
    endtask

    // Expected outputs in the two phases of one cycle
    task automatic check_cycle(input int frame, input int cycle);
        logic [9:0] pattern;
        logic [9:0] code;
        bit deciding;
        pattern = PATTERNS[10*frame +: 10];
        code = ~pattern;
        deciding = cycle >= 4 && cycle <= 13;

        #(HALF_PERIOD / 2);
        check_known($sformatf("frame %0d cycle %0d high", frame, cycle));
        frame_check(SAMPLE === (cycle < 4), "SAMPLE", frame, cycle);
        frame_check(LATCH === 1'b0, "LATCH in high phase", frame, cycle);
        frame_check(DN === ~DP, "DN not ~DP", frame, cycle);
        frame_check(DRDY === (cycle == 14), "DRDY", frame, cycle);
        if (cycle <= 4 || cycle == 15)
            frame_check(DP === TRIAL_STATE, "DP not in trial state", frame, cycle);
        if (cycle == 14)
            frame_check(DP === code && DOUT === pattern, "final code or DOUT", frame, cycle);
        if (cycle == 15)
            frame_check(latch_pulses == 10 * (frame + 1), "LATCH pulse count", frame, cycle);

        #(HALF_PERIOD);
        check_known($sformatf("frame %0d cycle %0d low", frame, cycle));
        frame_check(LATCH === deciding, "LATCH in low phase", frame, cycle);
        if (deciding)
            COMP = pattern[13 - cycle];
        else
            COMP = 1'b1;
        #(HALF_PERIOD / 2);
    endtask

    initial begin
        // Unknown start, clock running
        repeat (2) @(posedge CLK);

        // Reset for four cycles
        #5 RST_N = 1'b0;
        COMP = 1'b1;
        #1 check_idle("reset asserted");
        repeat (2) @(posedge CLK);
        #(HALF_PERIOD / 2) check_idle("reset, high phase");
        #(HALF_PERIOD) check_idle("reset, low phase");
        repeat (2) @(posedge CLK);
        #(HALF_PERIOD + 10) check_idle("reset, before release");

        // Release in the low phase, the synchroniser's edges, then two whole frames
        RST_N = 1'b1;
        latch_pulses = 0;
        #1 check_idle("reset released");
        @(posedge CLK);
        for (int edge_count = 1; edge_count <= SYNC_EDGES; edge_count++)
            idle_cycle(edge_count);
        for (int frame = 0; frame < FRAMES; frame++)
            for (int cycle = 0; cycle < 16; cycle++)
                check_cycle(frame, cycle);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("frame_errors = %0d", frame_errors);
        $finish(0);
    end

    // Watchdog
    initial begin
        #(2 * HALF_PERIOD * 16 * (FRAMES + 3));
        $fatal(1, "reset test did not finish");
    end

endmodule
