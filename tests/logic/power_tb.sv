`timescale 1ns / 1ps

// Activity of sar_logic over whole conversions at 1 MS/s, dumped to the VCD named by +vcd=FILE
module power_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam int FRAME_CYCLES = 16;
    localparam int FRAMES = 4;

    // The comparator decides a few ns after each LATCH edge
    localparam real DECISION_DELAY = 5.0;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       COMP = 1'b0;
    logic       SAMPLE;
    logic       LATCH;
    logic [9:0] DP;
    logic [9:0] DN;
    logic [9:0] DOUT;
    logic       DRDY;

    logic [15:0] decisions = 16'hace1;
    string vcd;

    sar_logic dut (.*);

    always #(HALF_PERIOD) CLK = ~CLK;

    // Decisions from a 16-bit LFSR, one for each strobe
    always @(posedge LATCH) begin
        #(DECISION_DELAY);
        COMP = decisions[0];
        decisions = {decisions[0] ^ decisions[2] ^ decisions[3] ^ decisions[5], decisions[15:1]};
    end

    // The dump starts at the second frame after reset and spans whole frames, so
    // the average over it is the power at 1 MS/s
    initial begin
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "no +vcd=FILE given");
        @(posedge CLK);
        @(negedge CLK);
        #(HALF_PERIOD / 2) RST_N = 1'b1;
        @(posedge SAMPLE);
        repeat (FRAME_CYCLES) @(posedge CLK);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        repeat (FRAMES * FRAME_CYCLES) @(posedge CLK);
        $display("frames = %0d", FRAMES);
        $finish;
    end

endmodule
