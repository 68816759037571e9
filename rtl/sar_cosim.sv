`timescale 1ns / 1ps

// d_cosim wrapper for sar_logic (bit order in spice/sar_logic.spice)
module sar_cosim (
    input  logic [2:0]  in_vec,
    output logic [21:0] drive_vec,
    output logic [10:0] result_vec
);

    logic       sample;
    logic       latch;
    logic [9:0] dp;
    logic [9:0] dn;
    logic [9:0] dout;
    logic       drdy;

    sar_logic logic_core (
        .CLK(in_vec[2]),
        .RST_N(in_vec[1]),
        .COMP(in_vec[0]),
        .SAMPLE(sample),
        .LATCH(latch),
        .DP(dp),
        .DN(dn),
        .DOUT(dout),
        .DRDY(drdy)
    );

    // The Icarus bridge moves at most 32 bits a port, so the outputs are split
    assign drive_vec = {sample, latch, dp, dn};
    assign result_vec = {dout, drdy};

endmodule
