`timescale 1ns / 1ps

// The SAR runs one conversion every 16 clock cycles: four cycles of tracking
// with SAMPLE high, ten bit decisions MSB first, one cycle with the result on
// DOUT and DRDY high, and one cycle to restore the MSB trial state. Raising the
// trial code on DP raises TOPP, so we keep a trial bit when the comparator finds
// TOPP below TOPN (COMP low) and report DOUT = 1023 - D, which rises with
// VINP - VINN. DN is always the complement of DP. Reset takes effect at once and
// holds the restore state with SAMPLE low, so the sampler's bootstrap capacitors
// stay charged however long it lasts; its release passes two flops, and the next
// rising edge starts a whole frame with all four tracking cycles.
module sar_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       COMP,
    output logic       SAMPLE,
    output logic       LATCH,
    output logic [9:0] DP,
    output logic [9:0] DN,
    output logic [9:0] DOUT,
    output logic       DRDY
);

    localparam logic [9:0] TRIAL_STATE = 10'b1000000000;
    localparam logic [3:0] TRACK_CYCLES = 4'd4;
    localparam logic [3:0] LAST_DECISION = 4'd13;
    localparam logic [3:0] READY_CYCLE = 4'd14;

    localparam logic [3:0] RESTORE_CYCLE = 4'd15;

    logic [1:0] release_sync;
    logic       running;
    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [3:0] bit_index;
    logic       deciding;
    logic       latch_enable;
    logic [9:0] next_code;

    assign next_cycle = cycle + 4'd1;
    assign deciding = cycle >= TRACK_CYCLES && cycle <= LAST_DECISION;
    assign bit_index = LAST_DECISION - cycle;

    // Decision and next trial
    always_comb begin
        next_code = DP;
        if (deciding) begin
            next_code[bit_index] = ~COMP;
            if (bit_index != 4'd0)
                next_code[bit_index - 4'd1] = 1'b1;
        end else if (cycle == READY_CYCLE) begin
            next_code = TRIAL_STATE;
        end
    end

    // Reset release
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    // The counter waits in the restore cycle, so the first edge after release
    // starts cycle 0 with SAMPLE rising. A counter held at 0 with SAMPLE low
    // would give the first frame only three cycles of tracking.
    always_ff @(posedge CLK or negedge running) begin
        if (!running) begin
            cycle <= RESTORE_CYCLE;
            SAMPLE <= 1'b0;
            latch_enable <= 1'b0;
            DP <= TRIAL_STATE;
            DOUT <= 10'd0;
            DRDY <= 1'b0;
        end else begin
            cycle <= next_cycle;
            SAMPLE <= next_cycle < TRACK_CYCLES;
            latch_enable <= next_cycle >= TRACK_CYCLES && next_cycle <= LAST_DECISION;
            DP <= next_code;
            DRDY <= next_cycle == READY_CYCLE;
            if (cycle == LAST_DECISION)
                DOUT <= ~next_code;
        end
    end

    assign DN = ~DP;

    // The enable changes just after a rising edge, while ~CLK is already low,
    // so LATCH cannot glitch as long as the clock inverter is faster than the
    // enable flop. The flow must time this AND as a clock gate, not as data.
    assign LATCH = latch_enable & ~CLK;

endmodule
