`timescale 1ns / 1ps

// Self-checking testbench of wakectl against correlator_model and release_timer_model
module wakectl_tb;

    localparam real PERIOD = 250.0;
    localparam int SAMPLES_PER_BIT = 4;
    localparam int RUN = 80;
    localparam logic [15:0] LINK_CODE = 16'h8769;
    localparam logic [15:0] SPARSE_CODE = 16'h0810;
    localparam logic [15:0] DENSE_CODE = 16'hf7ef;
    localparam logic [15:0] LONGEST_CODE = 16'h7ffe;
    localparam int RANDOM_TRIALS = 80;
    localparam int RUN_TRIALS = 60;
    localparam int CYCLE_LIMIT = 200000;
    localparam int SHOWN = 10;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        din = 1'b0;
    logic [15:0] code = LINK_CODE;
    logic        wake;
    logic        release_out;
    logic        expected_wake;
    logic        expected_release;

    wakectl dut (.clk(clk), .rst_n(rst_n), .din(din), .code(code), .wake(wake), .\release (release_out));
    correlator_model correlator_model (.clk(clk), .rst_n(rst_n), .din(din), .code(code), .wake(expected_wake));
    release_timer_model release_timer_model (.clk(clk), .rst_n(rst_n), .din(din), .released(expected_release));

    always #(PERIOD / 2) clk = ~clk;

    int cycles = 0;
    int checks = 0;
    int mismatches = 0;
    int unknowns = 0;
    int release_cycles = 0;
    bit checking = 0;
    int seed = 1013;

    // Results

    task automatic report(input string name, input logic expected, input logic got, input string label);
        mismatches++;
        if (mismatches <= SHOWN)
            $display("mismatch at %0t: expected %s %b, got %b (%s)", $realtime, name, expected, got, label);
    endtask

    task automatic expect_wake(input logic expected, input string label);
        if (wake !== expected)
            report("wake", expected, wake, label);
    endtask

    task automatic expect_release(input logic expected, input string label);
        if (release_out !== expected)
            report("release", expected, release_out, label);
    endtask

    task automatic expect_release_cycles(input int expected, input string label);
        if (release_cycles != expected) begin
            mismatches++;
            if (mismatches <= SHOWN)
                $display("mismatch at %0t: expected %0d release cycles, got %0d (%s)", $realtime, expected,
                         release_cycles, label);
        end
    endtask

    // Every cycle, away from both clock edges. A cycle counts once, whichever output differs.
    always @(negedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("wakectl_tb stopped at the limit of %0d cycles", CYCLE_LIMIT);
            $finish(0);
        end

        if (checking) begin
            checks++;
            // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known,
            // so each output is tested on its own.
            if ($isunknown(wake) || $isunknown(release_out))
                unknowns++;
            if (wake !== expected_wake)
                report("wake", expected_wake, wake, "model");
            else if (release_out !== expected_release)
                report("release", expected_release, release_out, "model");
            if (release_out === 1'b1)
                release_cycles++;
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
        #(width / 2) begin
            expect_wake(1'b0, "wake during reset");
            expect_release(1'b0, "release during reset");
        end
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

    // Release timer

    // A run of ones at one phase, then darkness. Release stays high for every sample
    // of the run past the 79th.
    task automatic run_of_ones(input int length, input real phase, input string label);
        pulse_reset(pick_phase(), 2.0);
        add_level(0, 4);
        add_level(1, length);
        add_level(0, 8);
        release_cycles = 0;
        play(phase);
        expect_release_cycles(length >= RUN ? length - RUN + 1 : 0, label);
        expect_release(1'b0, label);
    endtask

    // Runs split by short gaps of darkness, whose count must start again after each gap
    task automatic split_runs(input int first, input int gap, input int second, input string label);
        pulse_reset(pick_phase(), 2.0);
        add_level(0, 4);
        add_level(1, first);
        add_level(0, gap);
        add_level(1, second);
        add_level(0, 8);
        release_cycles = 0;
        play(60.0);
        expect_release_cycles((first >= RUN ? first - RUN + 1 : 0) + (second >= RUN ? second - RUN + 1 : 0),
                              label);
    endtask

    // A run of leading plus trailing ones, with a reset pulse of width ns that starts
    // 100 ns after the clock edge of the last leading sample
    task automatic reset_in_run(input int leading, input int trailing, input real width);
        pulse_reset(pick_phase(), 2.0);
        add_level(0, 4);
        add_level(1, leading + trailing);
        add_level(0, 8);
        fork
            play(60.0);
            begin
                repeat (4 + leading) @(posedge clk);
                #(100.0) rst_n = 1'b0;
                #(width / 2) expect_release(1'b0, "release during a reset in a run");
                #(width / 2) rst_n = 1'b1;
            end
        join
    endtask

    task automatic runs();
        int lengths[] = '{1, 2, 3, 14, 56, 77, 78, 79, 80, 81, 82, 83, 120, 400};

        foreach (lengths[index]) begin
            run_of_ones(lengths[index], 60.0, "run of ones");
            run_of_ones(lengths[index], 0.1, "run of ones, changes just after the edge");
            run_of_ones(lengths[index], 249.9, "run of ones, changes just before the edge");
        end

        for (int gap = 1; gap <= 3; gap++) begin
            split_runs(79, gap, 79, "two runs of 79");
            split_runs(79, gap, 80, "runs of 79 and 80");
            split_runs(80, gap, 79, "runs of 80 and 79");
            split_runs(120, gap, 100, "runs of 120 and 100");
        end

        // The code with the most ones in a row holds 56 samples of light, so it wakes and never releases.
        @(posedge clk);
        #(40.0) code = LONGEST_CODE;
        for (int alignment = 0; alignment < SAMPLES_PER_BIT; alignment++) begin
            send(code, alignment, -1, 100.0, 1'b1, "longest code");
            expect_release(1'b0, "longest code");
        end
        @(posedge clk);
        #(40.0) code = LINK_CODE;

        // Release set before the reset, and a count that must start again after it
        foreach (lengths[index]) begin
            release_cycles = 0;
            reset_in_run(60, 60, 2.0);
            expect_release_cycles(0, "runs of 60 and 60 split by a reset");
            reset_in_run(lengths[index], 100, 1.0 + pick(0, 600));
            reset_in_run(100, lengths[index], 1.0 + pick(0, 600));
        end
    endtask

    // Reset in the middle of a stream
    task automatic reset_after(input int cycles);
        repeat (cycles) @(posedge clk);
        #(pick_phase()) rst_n = 1'b0;
        #(1.0 + pick(0, 400)) rst_n = 1'b1;
    endtask

    // Random runs of light around the release length, with random resets
    task automatic random_run_trial();
        int segments;
        int length;

        pulse_reset(pick_phase(), 1.0 + pick(0, 600));
        segments = pick(2, 6);
        for (int segment = 0; segment < segments; segment++)
            case (pick(0, 3))
                0: add_level(1, pick(RUN - 4, RUN + 4));
                1: add_level(1, pick(1, 200));
                2: add_level(0, pick(1, 6));
                default: add_noise(pick(4, 16));
            endcase

        length = wave.size();
        fork
            if (pick(0, 3) == 0)
                play_near_edges();
            else
                play(pick_phase());
            if (pick(0, 1) == 0)
                reset_after(pick(1, length - 1));
        join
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
            case (pick(0, 5))
                0: add_noise(pick(16, 64));
                1: add_bits(pick(0, 65535), pick(3, 15), 0);
                2: add_level(pick(0, 1), pick(4, 40));
                3: add_level(1, pick(RUN - 8, RUN + 40));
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
            if (pick(0, 2) == 0)
                reset_after(pick(1, length - 1));
        join
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        #(1.0) rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(70.0) rst_n = 1'b1;
        checking = 1;

        alignments();
        phases();
        sparse_and_dense();
        resets();
        runs();
        repeat (RANDOM_TRIALS) random_trial();
        repeat (RUN_TRIALS) random_run_trial();

        repeat (2) @(posedge clk);
        $display("wakectl_tb summary: checks=%0d mismatches=%0d unknowns=%0d", checks, mismatches, unknowns);
        $finish(0);
    end

endmodule
