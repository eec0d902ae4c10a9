`timescale 1ns / 1ps

// Reference model of the correlator for its testbench
module correlator_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        din,
    input  logic [15:0] code,
    output logic        wake
);

    localparam int DEPTH = 64;
    localparam int SPACING = 4;

    bit first_stage;
    bit second_stage;
    bit history[$];   // index 0 is the newest sample

    function automatic int agreements();
        int total = 0;
        for (int position = 0; position < 16; position++)
            if (history[SPACING * position] == code[position])
                total++;
        return total;
    endfunction

    task automatic clear();
        first_stage = 0;
        second_stage = 0;
        history.delete();
        repeat (DEPTH) history.push_back(0);
        wake = 0;
    endtask

    // The count is taken on the history before this edge shifts it.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clear();
        end else begin
            if (agreements() >= 15)
                wake = 1;

            history.push_front(second_stage);
            void'(history.pop_back());
            second_stage = first_stage;
            first_stage = din;
        end
    end

endmodule
