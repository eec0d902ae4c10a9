`timescale 1ns / 1ps

// Code correlator behind the comparator. It takes the comparator output already synchronised
// to the 4 MHz clock and shifts it into a 64-sample history, so each 1 Mb/s bit spans four
// samples. On every clock we compare every fourth sample with the code pins (code[15] is sent
// first and lines up with s[60]) and set wake once 15 of the 16 agree. Wake then holds until
// rst_n is asserted.
module correlator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sample,
    input  logic [15:0] code,
    output logic        wake
);

    logic [63:0] s;
    logic [4:0]  score;

    always_comb begin
        score = '0;
        for (int k = 0; k < 16; k++)
            score = score + 5'(s[4*k] ~^ code[k]);
    end

    // Wake is OR-ed rather than set in an if, so an unknown in the history reaches the pin.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s    <= '0;
            wake <= 1'b0;
        end else begin
            s    <= {s[62:0], sample};
            wake <= wake | (score >= 5'd15);
        end
    end

endmodule
