`timescale 1ns / 1ps

// Release timer for the ambient-light servo. It counts clocks while the synchronised
// comparator output stays high and asserts release once 80 samples in a row are high
// (20 us at 4 MHz, longer than the 14 us of ones in the longest valid code). The first
// low sample clears the count and drops release on the same clock.
module release_timer (
    input  logic clk,
    input  logic rst_n,
    input  logic sample,
    // release is a Verilog keyword, so the port is an escaped identifier.
    output logic \release
);

    localparam int RUN = 80;

    logic [$clog2(RUN + 1) - 1:0] count;

    // The count stops at RUN, so a long run of light never wraps it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count    <= '0;
            \release <= 1'b0;
        end else if (!sample) begin
            count    <= '0;
            \release <= 1'b0;
        end else if (count != RUN) begin
            count    <= count + 1'b1;
            \release <= count == RUN - 1;
        end
    end

endmodule
