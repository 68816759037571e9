`timescale 1ns / 1ps

// The converter on the model: sar_logic drives eiscap_model, one conversion a frame.
// A job file (+jobs=FILE) lists what to convert, one directive a line:
//   dc    TRIMP TRIMN VIN                 one conversion of a differential DC input
//   ramp  TRIMP TRIMN FROM TO COUNT       COUNT conversions, one DC input a frame
//   sine  TRIMP TRIMN PEAK FREQUENCY COUNT  COUNT conversions of a running sine
//   track TRIMP TRIMN PEAK FREQUENCY COUNT HOLD
//                                         as sine, from the next frame, with the sine's
//                                         time at that frame's hold set to HOLD ns
// The codes go to +codes=FILE, one a line, in the order of the jobs. With +values=FILE
// each frame also gives its final residue (TOPP - TOPN with the final code on the DAC,
// no noise or offset) and its held value in the trial state, in volts.
module model_converter;

    localparam real HALF_PERIOD = 31.25;
    localparam real COMMON_MODE = 0.9;
    localparam real SINE_STEP_NS = 1.0;
    localparam real TRACK_NS = 8 * HALF_PERIOD;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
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

    // sine state
    bit  sine_on = 0;
    real sine_peak;
    real sine_frequency;
    real sine_start;

    sar_logic logic_core (.*);
    eiscap_model front_end (.*);

    always #(HALF_PERIOD) CLK = ~CLK;

    task set_input(input real vin);
        VINP = COMMON_MODE + vin / 2.0;
        VINN = COMMON_MODE - vin / 2.0;
    endtask

    // The sine runs only while the plates track, which is all the model reads of it
    always begin
        wait (sine_on && SAMPLE === 1'b1);
        while (sine_on && SAMPLE === 1'b1) begin
            set_input(sine_peak * $sin(6.283185307179586 * sine_frequency * ($realtime - sine_start) * 1e-9));
            #(SINE_STEP_NS);
        end
    end

    // One frame: the input and trim for it are set while the previous frame is held,
    // and its code is read while DRDY is high
    task convert(input int codes, input int values);
        @(posedge DRDY);
        #1;
        $fdisplay(codes, "%0d", DOUT);
        if (values != 0)
            $fdisplay(values, "%.9e %.9e", front_end.residue(), front_end.held_trial);
    endtask

    initial begin
        string jobs_path;
        string codes_path;
        string values_path;
        string kind;
        int jobs;
        int codes;
        int values;
        int trim_p;
        int trim_n;
        int count;
        int conversions;
        real first;
        real second;
        real hold;

        if (!$value$plusargs("jobs=%s", jobs_path) || !$value$plusargs("codes=%s", codes_path)) begin
            $display("model error: +jobs=FILE and +codes=FILE are needed");
            $fatal(1);
        end
        jobs = $fopen(jobs_path, "r");
        codes = $fopen(codes_path, "w");
        if (jobs == 0 || codes == 0) begin
            $display("model error: cannot open %s or %s", jobs_path, codes_path);
            $fatal(1);
        end
        values = 0;
        if ($value$plusargs("values=%s", values_path)) begin
            values = $fopen(values_path, "w");
            if (values == 0) begin
                $display("model error: cannot open %s", values_path);
                $fatal(1);
            end
        end

        // reset released in a low phase, so the first frame is a full one
        #(3 * HALF_PERIOD);
        RST_N = 1'b1;
        conversions = 0;

        while ($fscanf(jobs, "%s", kind) == 1) begin
            if ($fscanf(jobs, "%d %d %f", trim_p, trim_n, first) != 3) begin
                $display("model error: job %0d is garbled", conversions);
                $fatal(1);
            end
            TRIMP = trim_p;
            TRIMN = trim_n;
            if (kind == "dc") begin
                set_input(first);
                convert(codes, values);
                conversions++;
            end else if (kind == "ramp" || kind == "sine" || kind == "track") begin
                if ($fscanf(jobs, "%f %d", second, count) != 2 || count < 2) begin
                    $display("model error: %s job after %0d conversions is garbled", kind, conversions);
                    $fatal(1);
                end
                if (kind == "track" && $fscanf(jobs, "%f", hold) != 1) begin
                    $display("model error: track job after %0d conversions has no hold time", conversions);
                    $fatal(1);
                end
                if (kind != "ramp") begin
                    sine_peak = first;
                    sine_frequency = second;
                    // a track job starts with the next frame, whatever frame is under way
                    if (kind == "track") begin
                        @(posedge SAMPLE);
                        sine_start = $realtime + TRACK_NS - hold;
                    end else begin
                        sine_start = $realtime;
                    end
                    sine_on = 1;
                end
                for (int i = 0; i < count; i++) begin
                    if (kind == "ramp")
                        set_input(first + (second - first) * i / (count - 1));
                    convert(codes, values);
                    conversions++;
                end
                sine_on = 0;
            end else begin
                $display("model error: unknown job '%s'", kind);
                $fatal(1);
            end
        end
        $fclose(codes);
        if (values != 0)
            $fclose(values);
        $display("conversions = %0d", conversions);
        $finish;
    end

endmodule
