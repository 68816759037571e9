`timescale 1ns / 1ps

// Real-number model of the Eiscap front end: sampler, both CDAC sides and the comparator.
// Each top plate tracks its input through the sampler's on-resistance and the source's,
// and the held difference is the transistors' held transfer at that input plus its drift
// over the hold, plus each side's memory of where its plate started the frame.
// At every LATCH edge the comparator sees that value plus the step weights of the code on
// DP and DN, and decides with its offset and a seeded Gaussian noise. All parameters come
// from a file written by the model bench from block simulations at one corner and sample.
module eiscap_model (
    input  real        VINP,
    input  real        VINN,
    input  logic       SAMPLE,
    input  logic       LATCH,
    input  logic [9:0] DP,
    input  logic [9:0] DN,
    input  logic [3:0] TRIMP,
    input  logic [3:0] TRIMN,
    output logic       COMP
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real TRACK_STEP_NS = 25.0;
    localparam logic [9:0] TRIAL_STATE = 10'b1000000000;
    localparam int MAX_POINTS = 256;

    // rows of the tables in curve
    localparam int RON_INPUT = 0;
    localparam int RON_P = 1;
    localparam int RON_N = 2;
    localparam int HELD_INPUT = 3;
    localparam int HELD_VALUE = 4;
    localparam int HELD_SLOPE = 5;
    localparam int HELD_TRIAL = 6;

    // Parameters from the block simulations
    real vref;
    real kelvin;
    real weight_p [160];
    real weight_n [160];
    real cap_p;
    real cap_n;
    int  ron_points;
    int  held_points;
    real curve [7 * MAX_POINTS];
    real held_read_ns;
    real offset;
    real noise;
    real source_ohm;
    real extra_lag_ns;
    real memory_p;
    real memory_n;
    real start_p;
    real start_n;

    // State
    real top_p;
    real top_n;
    real held;
    real held_trial;
    real droop;
    real hold_time;
    real track_time;
    real last_p;
    real last_n;
    int unsigned random_state;
    bit quiet;

    // Parameter file, one named line a quantity in a fixed order
    task expect_name(input int file, input string name);
        string found;
        if ($fscanf(file, "%s", found) != 1 || found != name) begin
            $display("model error: parameter %s expected, found '%s'", name, found);
            $fatal(1);
        end
    endtask

    task read_number(input int file, input string name, output real value);
        if ($fscanf(file, "%f", value) != 1) begin
            $display("model error: %s is not a number", name);
            $fatal(1);
        end
    endtask

    task load(input string path);
        int file;
        string name;
        real count;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model error: cannot open %s", path);
            $fatal(1);
        end
        expect_name(file, "vref");
        read_number(file, "vref", vref);
        expect_name(file, "kelvin");
        read_number(file, "kelvin", kelvin);
        for (int trim = 0; trim < 16; trim++) begin
            expect_name(file, $sformatf("weights_p_%0d", trim));
            for (int b = 0; b < 10; b++)
                read_number(file, "weights_p", weight_p[10 * trim + b]);
        end
        for (int trim = 0; trim < 16; trim++) begin
            expect_name(file, $sformatf("weights_n_%0d", trim));
            for (int b = 0; b < 10; b++)
                read_number(file, "weights_n", weight_n[10 * trim + b]);
        end
        expect_name(file, "cap_p");
        read_number(file, "cap_p", cap_p);
        expect_name(file, "cap_n");
        read_number(file, "cap_n", cap_n);
        expect_name(file, "ron_points");
        read_number(file, "ron_points", count);
        ron_points = int'(count);
        if (ron_points < 2 || ron_points > MAX_POINTS) begin
            $display("model error: %0d on-resistance points", ron_points);
            $fatal(1);
        end
        for (int i = 0; i < ron_points; i++) begin
            expect_name(file, "ron");
            read_number(file, "ron input", curve[RON_INPUT * MAX_POINTS + i]);
            read_number(file, "ron p", curve[RON_P * MAX_POINTS + i]);
            read_number(file, "ron n", curve[RON_N * MAX_POINTS + i]);
        end
        expect_name(file, "held_points");
        read_number(file, "held_points", count);
        held_points = int'(count);
        if (held_points < 2 || held_points > MAX_POINTS) begin
            $display("model error: %0d held points", held_points);
            $fatal(1);
        end
        for (int i = 0; i < held_points; i++) begin
            expect_name(file, "held");
            read_number(file, "held input", curve[HELD_INPUT * MAX_POINTS + i]);
            read_number(file, "held value", curve[HELD_VALUE * MAX_POINTS + i]);
            read_number(file, "held slope", curve[HELD_SLOPE * MAX_POINTS + i]);
        end
        expect_name(file, "held_read");
        read_number(file, "held_read", held_read_ns);
        expect_name(file, "offset");
        read_number(file, "offset", offset);
        expect_name(file, "noise");
        read_number(file, "noise", noise);

        // optional, for files written before they existed
        source_ohm = 0.0;
        extra_lag_ns = 0.0;
        memory_p = 0.0;
        memory_n = 0.0;
        for (int i = 0; i < held_points; i++)
            curve[HELD_TRIAL * MAX_POINTS + i] = curve[HELD_VALUE * MAX_POINTS + i];
        while ($fscanf(file, "%s", name) == 1) begin
            if (name == "held_trial") begin
                for (int i = 0; i < held_points; i++)
                    read_number(file, "held_trial", curve[HELD_TRIAL * MAX_POINTS + i]);
            end else if (name == "source_ohm") begin
                read_number(file, "source_ohm", source_ohm);
            end else if (name == "extra_lag") begin
                read_number(file, "extra_lag", extra_lag_ns);
            end else if (name == "memory") begin
                read_number(file, "memory p", memory_p);
                read_number(file, "memory n", memory_n);
            end else begin
                $display("model error: %s after the last parameter", name);
                $fatal(1);
            end
        end
        $fclose(file);
    endtask

    // Piecewise-linear tables; beyond the ends the last segment goes on
    function real interpolate(input real x, input int points, input int xs, input int ys, input bit clamp);
        int low;
        int high;
        int middle;
        real x0;
        real x1;
        if (clamp && x <= curve[xs * MAX_POINTS])
            return curve[ys * MAX_POINTS];
        if (clamp && x >= curve[xs * MAX_POINTS + points - 1])
            return curve[ys * MAX_POINTS + points - 1];
        // bisection for the segment that holds x, the end segments going on outside
        low = 0;
        high = points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (x > curve[xs * MAX_POINTS + middle])
                low = middle;
            else
                high = middle;
        end
        x0 = curve[xs * MAX_POINTS + low];
        x1 = curve[xs * MAX_POINTS + high];
        return curve[ys * MAX_POINTS + low]
               + (curve[ys * MAX_POINTS + high] - curve[ys * MAX_POINTS + low]) * (x - x0) / (x1 - x0);
    endfunction

    // Seeded Gaussian numbers, xorshift32 and Box-Muller
    function real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return (real'(random_state) + 0.5) / 4294967296.0;
    endfunction

    function real gaussian();
        real u1;
        real u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // TOPP - TOPN moved by the DAC from its trial state
    function real dac_difference();
        real total;
        total = 0.0;
        for (int b = 0; b < 10; b++) begin
            total += weight_p[10 * TRIMP + b] * (real'(DP[b]) - real'(TRIAL_STATE[b]));
            total -= weight_n[10 * TRIMN + b] * (real'(DN[b]) - real'(~TRIAL_STATE[b]));
        end
        return total * vref;
    endfunction

    // TOPP - TOPN with the code now on DP and DN, without noise or offset
    function real residue();
        return held + droop * ($realtime - hold_time - held_read_ns) * 1e-9 + dac_difference();
    endfunction

    initial begin
        string path;
        int seed;
        if (!$value$plusargs("params=%s", path)) begin
            $display("model error: no +params=FILE");
            $fatal(1);
        end
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        random_state = seed == 0 ? 32'h9e3779b9 : seed;
        load(path);
        // Transistor transients are silent, so comparisons with them switch the noise off
        quiet = $test$plusargs("quiet");
        top_p = 0.9;
        top_n = 0.9;
        start_p = 0.9;
        start_n = 0.9;
        held = 0.0;
        held_trial = 0.0;
        droop = 0.0;
        hold_time = 0.0;
        COMP = 1'b0;
    end

    // Tracking: each plate follows its input through R C, with R the on-resistance at
    // that input. Between two looks the input is taken as a straight line, for which
    // the step below is exact, so the look interval can be long.
    function real follow(input real plate, input real from, input real to, input real step, input real tau);
        real slope;
        slope = (to - from) / step;
        return to - slope * tau + (plate - from + slope * tau) * $exp(-step / tau);
    endfunction

    task advance();
        real step;
        step = ($realtime - track_time) * 1e-9;
        if (step > 0.0) begin
            top_p = follow(top_p, last_p, VINP, step,
                           (interpolate(VINP, ron_points, RON_INPUT, RON_P, 1) + source_ohm) * cap_p);
            top_n = follow(top_n, last_n, VINN, step,
                           (interpolate(VINN, ron_points, RON_INPUT, RON_N, 1) + source_ohm) * cap_n);
        end
        last_p = VINP;
        last_n = VINN;
        track_time = $realtime;
    endtask

    // Level-sensitive, so that the first frame, whose SAMPLE is high from reset, tracks too.
    // Every look waits for #0, so that a testbench that sets the input at the same instant
    // has done so before the plates read it.
    always begin
        wait (SAMPLE === 1'b1);
        #0;
        start_p = top_p;
        start_n = top_n;
        last_p = VINP;
        last_n = VINN;
        track_time = $realtime;
        while (SAMPLE === 1'b1) begin
            #(TRACK_STEP_NS);
            #0;
            if (SAMPLE === 1'b1)
                advance();
        end
    end

    // The transistors lag the input by extra_lag_ns more than R C gives, so each plate is
    // taken back along its present slope by that much
    function real lagged(input real plate, input real vin, input int side, input real cap);
        return plate - extra_lag_ns * 1e-9 * (vin - plate)
                       / ((interpolate(vin, ron_points, RON_INPUT, side, 1) + source_ohm) * cap);
    endfunction

    // Hold: the held transfer at the tracked difference, with kT/C of both plates, and
    // each side's memory of where its plate started this frame
    always @(negedge SAMPLE) begin
        real tracked;
        real remembered;
        advance();
        tracked = lagged(top_p, VINP, RON_P, cap_p) - lagged(top_n, VINN, RON_N, cap_n);
        remembered = memory_p * (start_p - top_p) - memory_n * (start_n - top_n);
        if (!quiet)
            tracked += gaussian() * $sqrt(BOLTZMANN * kelvin * (1.0 / cap_p + 1.0 / cap_n));
        held = interpolate(tracked, held_points, HELD_INPUT, HELD_VALUE, 0) + remembered;
        held_trial = interpolate(tracked, held_points, HELD_INPUT, HELD_TRIAL, 0) + remembered;
        droop = interpolate(tracked, held_points, HELD_INPUT, HELD_SLOPE, 1);
        hold_time = $realtime;
    end

    // Decision: COMP high when TOPP is above TOPN by more than the offset
    always @(posedge LATCH) begin
        real difference;
        difference = held + droop * ($realtime - hold_time - held_read_ns) * 1e-9 + dac_difference();
        if (!quiet)
            difference += noise * gaussian();
        COMP <= difference > offset;
    end

endmodule
