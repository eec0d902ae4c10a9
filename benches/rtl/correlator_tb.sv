`timescale 1ns / 1ps

// Self-checking testbench of the correlator against correlator_model
module correlator_tb;

    localparam real PERIOD = 250.0;
    localparam int SAMPLES_PER_BIT = 4;
    localparam logic [15:0] LINK_CODE = 16'h8769;
    localparam logic [15:0] SPARSE_CODE = 16'h0810;
    localparam logic [15:0] DENSE_CODE = 16'hf7ef;
    localparam int RANDOM_TRIALS = 80;
    localparam int CYCLE_LIMIT = 200000;
    localparam int SHOWN = 10;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        din = 1'b0;
    logic [15:0] code = LINK_CODE;
    logic        wake;
    logic        expected_wake;

    correlator dut (.clk(clk), .rst_n(rst_n), .din(din), .code(code), .wake(wake));
    correlator_model model (.clk(clk), .rst_n(rst_n), .din(din), .code(code), .wake(expected_wake));

    always #(PERIOD / 2) clk = ~clk;

    int cycles = 0;
    int checks = 0;
    int mismatches = 0;
    int unknowns = 0;
    bit released = 0;
    int seed = 1013;

    // Results

    task automatic report(input logic expected, input logic got, input string label);
        mismatches++;
        if (mismatches <= SHOWN)
            $display("mismatch at %0t: expected wake %b, got %b (%s)", $realtime, expected, got, label);
    endtask

    task automatic expect_wake(input logic expected, input string label);
        if (wake !== expected)
            report(expected, wake, label);
    endtask

    // Every cycle, away from both clock edges
    always @(negedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("correlator_tb stopped at the limit of %0d cycles", CYCLE_LIMIT);
            $finish(0);
        end

        if (released) begin
            checks++;
            if ($isunknown(wake))
                unknowns++;
            if (wake !== expected_wake)
                report(expected_wake, wake, "model");
        end
    end

    // Random numbers

    function automatic int pick(input int low, input int high);
        int value = $random(seed);
        if (value < 0)
            value = -value;
        return low + value % (high - low + 1);
    endfunction

    function automatic real pick_phase();
        return pick(1, 2490) / 10.0;
    endfunction

    function automatic logic [15:0] with_ones(input int ones);
        logic [15:0] result = '0;
        while ($countones(result) < ones)
            result[pick(0, 15)] = 1'b1;
        return result;
    endfunction

    // Waveform, one entry per clock

    bit wave[$];

    function automatic void add_level(input bit level, input int samples);
        repeat (samples) wave.push_back(level);
    endfunction

    function automatic void add_noise(input int samples);
        repeat (samples) wave.push_back(pick(0, 1));
    endfunction

    // Bits go out from high to low, so code[15] is sent first. With only_at set
    // to 0..3, that sample of every bit carries the bit and the other three carry
    // its complement, so the code lines up with the taps at one alignment alone.
    function automatic void add_bits(input logic [15:0] bits, input int high, input int low,
                                     input int only_at = -1);
        for (int index = high; index >= low; index--)
            for (int sample = 0; sample < SAMPLES_PER_BIT; sample++)
                if (only_at < 0 || sample == only_at)
                    wave.push_back(bits[index]);
                else
                    wave.push_back(!bits[index]);
    endfunction

    // din changes phase ns after each rising edge
    task automatic play(input real phase);
        for (int index = 0; index < wave.size(); index++) begin
            @(posedge clk);
            #(phase) din = wave[index];
        end
        wave.delete();
    endtask

    // din changes 0.1 to 0.9 ns before or after an edge, at random
    task automatic play_near_edges();
        real offset;
        for (int index = 0; index < wave.size(); index++) begin
            offset = pick(1, 9) / 10.0;
            @(posedge clk);
            if (pick(0, 1))
                #(offset) din = wave[index];
            else
                #(PERIOD - offset) din = wave[index];
        end
        wave.delete();
    endtask

    // Reset

    task automatic pulse_reset(input real offset, input real width);
        @(posedge clk);
        #(offset) rst_n = 1'b0;
        #(width / 2) expect_wake(1'b0, "wake during reset");
        #(width / 2) rst_n = 1'b1;
    endtask

    // One code after a reset, then darkness, then a look at wake
    task automatic send(input logic [15:0] bits, input int lead, input int only_at, input real phase,
                        input logic wakes, input string label);
        pulse_reset(pick_phase(), 2.0);
        add_level(0, lead);
        add_bits(bits, 15, 0, only_at);
        add_level(0, 8);
        play(phase);
        expect_wake(wakes, label);
    endtask

    // Cases

    task automatic alignments();
        for (int alignment = 0; alignment < SAMPLES_PER_BIT; alignment++) begin
            send(LINK_CODE, alignment, alignment, 60.0, 1'b1, "16 bits, one sample per bit");
            for (int bit_index = 0; bit_index < 16; bit_index++) begin
                send(LINK_CODE ^ (16'h1 << bit_index), alignment, alignment, 60.0, 1'b1,
                     "15 bits, one sample per bit");
                send(LINK_CODE ^ (16'h1 << bit_index) ^ (16'h1 << ((bit_index + 7) % 16)), alignment,
                     alignment, 60.0, 1'b0, "14 bits, one sample per bit");
            end
        end
    endtask

    task automatic phases();
        real phase;
        for (int step = 0; step < 27; step++) begin
            case (step)
                0: phase = 0.1;
                1: phase = 0.5;
                2: phase = 0.9;
                3: phase = 249.1;
                4: phase = 249.5;
                5: phase = 249.9;
                default: phase = 1.0 + (step - 6) * 12.4;
            endcase
            send(LINK_CODE, step % 4, -1, phase, 1'b1, "16 bits, phase sweep");
            send(LINK_CODE ^ (16'h1 << (step % 16)), step % 4, -1, phase, 1'b1, "15 bits, phase sweep");
            send(LINK_CODE ^ (16'h3 << (step % 15)), step % 4, -1, phase, 1'b0, "14 bits, phase sweep");
        end

        for (int repeat_index = 0; repeat_index < 4; repeat_index++) begin
            pulse_reset(pick_phase(), 2.0);
            add_level(0, repeat_index);
            add_bits(LINK_CODE, 15, 0);
            add_level(0, 8);
            play_near_edges();
            expect_wake(1'b1, "16 bits, changes next to the edges");

            pulse_reset(pick_phase(), 2.0);
            add_bits(LINK_CODE ^ (16'h1 << (4 * repeat_index)) ^ (16'h1 << (4 * repeat_index + 2)), 15, 0);
            add_level(0, 8);
            play_near_edges();
            expect_wake(1'b0, "14 bits, changes next to the edges");
        end
    endtask

    // Darkness matches 14 bits of the sparse code and steady light 14 of the dense one.
    task automatic sparse_and_dense();
        for (int which = 0; which < 2; which++) begin
            @(posedge clk);
            #(40.0) code = which ? DENSE_CODE : SPARSE_CODE;
            for (int alignment = 0; alignment < SAMPLES_PER_BIT; alignment++) begin
                send(code, alignment, -1, 100.0, 1'b1, "sparse or dense code, 16 bits");
                send(code, alignment, alignment, 100.0, 1'b1, "sparse or dense code, one sample per bit");
                send(code ^ (16'h1 << (5 * alignment)), alignment, -1, 100.0, 1'b1,
                     "sparse or dense code, 15 bits");
            end

            pulse_reset(pick_phase(), 2.0);
            add_level(0, 100);
            add_level(1, 100);
            add_level(0, 100);
            play(30.0);
            expect_wake(1'b0, "sparse or dense code, darkness and light");
        end

        @(posedge clk);
        #(40.0) code = LINK_CODE;
    endtask

    task automatic resets();
        // Part of the code before a reset and the rest after it. Above a split of 9,
        // the cleared history and the sample held through the reset can match 15 bits.
        for (int split = 1; split <= 9; split++) begin
            pulse_reset(pick_phase(), 2.0);
            add_bits(LINK_CODE, 15, split);
            play(80.0);
            pulse_reset(pick_phase(), 1.0 + pick(0, 600));
            add_bits(LINK_CODE, split - 1, 0);
            add_level(0, 8);
            play(80.0);
            expect_wake(1'b0, "code split by a reset");
        end

        // reset from a set wake, in the middle of the next code
        for (int split = 1; split <= 9; split += 4) begin
            send(LINK_CODE, 0, -1, 80.0, 1'b1, "whole code before a reset");
            add_bits(LINK_CODE, 15, split);
            play(80.0);
            pulse_reset(pick_phase(), 2.0);
            expect_wake(1'b0, "wake after reset");
            add_bits(LINK_CODE, split - 1, 0);
            add_level(0, 8);
            play(80.0);
            expect_wake(1'b0, "code split by a reset, wake set before");
        end

        // a reset pulse of a few ns between edges, then one across an edge
        send(LINK_CODE, 0, -1, 150.0, 1'b1, "whole code before a short reset");
        pulse_reset(30.0, 4.0);
        @(posedge clk);
        #(1.0) expect_wake(1'b0, "wake after a short reset");
        send(LINK_CODE, 0, -1, 150.0, 1'b1, "whole code before a long reset");
        pulse_reset(200.0, 300.0);
        @(posedge clk);
        #(1.0) expect_wake(1'b0, "wake after a long reset");
    endtask

    // Random streams, codes and resets
    task automatic random_trial();
        int segments;
        bit near_edges;
        real phase;
        int length;

        @(posedge clk);
        #(40.0);
        case (pick(0, 3))
            0: code = LINK_CODE;
            1: code = pick(0, 65535);
            2: code = with_ones(2);
            default: code = with_ones(14);
        endcase
        pulse_reset(pick_phase(), 1.0 + pick(0, 600));

        segments = pick(3, 8);
        for (int segment = 0; segment < segments; segment++)
            case (pick(0, 4))
                0: add_noise(pick(16, 64));
                1: add_bits(pick(0, 65535), pick(3, 15), 0);
                2: add_level(pick(0, 1), pick(4, 40));
                default: begin
                    add_level(0, pick(0, 3));
                    add_bits(code ^ with_ones(pick(0, 2)), 15, 0, pick(-4, 3));
                end
            endcase

        near_edges = pick(0, 3) == 0;
        phase = pick_phase();
        length = wave.size();
        fork
            if (near_edges)
                play_near_edges();
            else
                play(phase);
            if (pick(0, 2) == 0) begin
                repeat (pick(1, length - 1)) @(posedge clk);
                #(pick_phase()) rst_n = 1'b0;
                #(1.0 + pick(0, 400)) rst_n = 1'b1;
            end
        join
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        #(1.0) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(70.0) rst_n = 1'b1;
        released = 1;

        alignments();
        phases();
        sparse_and_dense();
        resets();
        repeat (RANDOM_TRIALS) random_trial();

        repeat (2) @(posedge clk);
        $display("correlator_tb summary: checks=%0d mismatches=%0d unknowns=%0d", checks, mismatches, unknowns);
        $finish(0);
    end

endmodule
