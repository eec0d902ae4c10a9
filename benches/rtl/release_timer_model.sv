`timescale 1ns / 1ps

// Reference model of the release timer for the wakectl testbench
module release_timer_model (
    input  logic clk,
    input  logic rst_n,
    input  logic din,
    output logic released
);

    localparam int RUN = 80;

    bit first_stage;
    bit second_stage;
    int run_length;   // high samples in a row, without a ceiling

    task automatic clear();
        first_stage = 0;
        second_stage = 0;
        run_length = 0;
        released = 0;
    endtask

    // The run is taken from the synchronised sample before this edge shifts it.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clear();
        end else begin
            run_length = second_stage ? run_length + 1 : 0;
            released = run_length >= RUN;

            second_stage = first_stage;
            first_stage = din;
        end
    end

endmodule
