// Sequencer self-checking bench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int PERIOD = 5000;
    localparam int FRAME_CYCLES = 20;
    localparam int RANDOM_CYCLES = 6000;
    localparam int REPORTED_MISMATCHES = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic gain10 = 1'b0;
    logic range1p = 1'b0;
    wire rst_int, rst_post, gain, range, trk_i, trk_f, valid;

    int seed = 1;
    int failures = 0;
    int checks = 0;
    bit checking = 1'b0;

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .gain10(gain10),
        .range1p(range1p),
        .rst_int(rst_int),
        .rst_post(rst_post),
        .gain(gain),
        .range(range),
        .trk_i(trk_i),
        .trk_f(trk_f),
        .valid(valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reference model
    // frame_cycle is the row of the frame table, and 0 while the sequencer is held in reset.
    // held_vf is set once a V_f has been held since the last reset.
    int frame_cycle = 0;
    bit held_vf = 1'b0;
    int edges_since_release = 0;
    logic model_gain = 1'bx;
    logic model_range = 1'bx;
    bit range_due = 1'b0;
    bit range_changed = 1'b0;
    logic range1p_at_edge = 1'b0;
    bit low_phase_move = 1'b0;
    int low_phase_half = 0;

    // Coverage of the rules under test
    int valid_samples = 0;
    int gain_loads = 0;
    int gain_holds = 0;
    int mid_frame_resets = 0;
    int releases = 0;
    int range_loads = 0;
    int range_loads_in_reset = 0;
    int range_deferrals = 0;
    int range_holds = 0;
    int joint_loads = 0;
    int range_only_loads = 0;
    int gain_only_loads = 0;
    bit [2 * FRAME_CYCLES - 1:0] range_moved_halves = '0;
    bit [2 * FRAME_CYCLES - 1:0] range_held_halves = '0;

    // Give the frame table's row: rst_int, rst_post, trk_i, trk_f, and whether valid may be high
    function automatic logic [4:0] table_row(int cycle);
        case (cycle)
            0: return 5'b11001;
            1: return 5'b01001;
            2: return 5'b00100;
            18: return 5'b00010;
            19: return 5'b00001;
            default: return 5'b00000;
        endcase
    endfunction

    function automatic logic [6:0] expected_outputs();
        logic [4:0] row = table_row(frame_cycle);
        return {row[4:1], row[0] & held_vf, model_gain, model_range};
    endfunction

    // Clear the model as soon as rst_n is asserted
    always @(negedge rst_n) begin
        if (frame_cycle != 0 || held_vf) mid_frame_resets++;
        frame_cycle = 0;
        held_vf = 1'b0;
        edges_since_release = 0;
    end

    always @(posedge rst_n) releases++;

    // Step the model on each rising edge
    // The release reaches the counter through two stages, so the count starts on the second
    // rising edge after rst_n rises.
    always @(posedge clk) begin
        bit gain_changes;

        // Note a move of range1p in the low phase, which the next falling edge decides
        low_phase_move = rst_n == 1'b1 && range1p !== range1p_at_edge;
        low_phase_half = 2 * frame_cycle + 1;
        range1p_at_edge = range1p;
        if (low_phase_move) range_moved_halves[low_phase_half] = 1'b1;

        if (rst_n == 1'b0 || frame_cycle == 0) begin
            gain_changes = model_gain !== gain10 && model_gain !== 1'bx;
            if (gain_changes) gain_loads++;
            if (gain_changes && range_changed) joint_loads++;
            else if (range_changed) range_only_loads++;
            else if (gain_changes) gain_only_loads++;
            model_gain = gain10;
        end else if (gain10 !== model_gain) begin
            gain_holds++;
        end
        range_changed = 1'b0;

        if (rst_n == 1'b1) begin
            if (edges_since_release >= 1) begin
                if (frame_cycle == 18) held_vf = 1'b1;
                frame_cycle = (frame_cycle + 1) % FRAME_CYCLES;
            end
            if (edges_since_release < 2) edges_since_release++;
        end

        // Let the range load in the middle of a period that begins in cycle 0 or in reset
        range_due = frame_cycle == 0;
    end

    // Load the range on each falling edge that is due
    // A period in which rst_n falls does not begin in reset, so its falling edge loads nothing.
    always @(negedge clk) begin
        bit range_changes;
        bit high_phase_move;

        high_phase_move = rst_n == 1'b1 && range1p !== range1p_at_edge;
        range1p_at_edge = range1p;
        if (high_phase_move) range_moved_halves[2 * frame_cycle] = 1'b1;

        if (range_due) begin
            range_changes = model_range !== range1p && model_range !== 1'bx;
            if (range_changes) range_loads++;
            if (range_changes && rst_n == 1'b0) range_loads_in_reset++;
            range_changed = range_changes;
            model_range = range1p;
        end else begin
            if (range1p !== model_range) range_holds++;
            if (range1p !== model_range && rst_n == 1'b0) range_deferrals++;
            if (high_phase_move) range_held_halves[2 * frame_cycle] = 1'b1;
            if (low_phase_move) range_held_halves[low_phase_half] = 1'b1;
        end
        low_phase_move = 1'b0;
    end

    // Compare every output with the model
    task automatic check(string when);
        logic [6:0] actual = {rst_int, rst_post, trk_i, trk_f, valid, gain, range};
        logic [6:0] expected = expected_outputs();
        string names[7] = '{"rst_int", "rst_post", "trk_i", "trk_f", "valid", "gain", "range"};

        checks++;
        if (expected[2]) valid_samples++;
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORTED_MISMATCHES) begin
                for (int bit_index = 0; bit_index < 7; bit_index++) begin
                    if (actual[6 - bit_index] !== expected[6 - bit_index])
                        $display("sequencer_tb: mismatch at %0d ns (%s, cycle %0d): %s expected %b, got %b",
                                 $time, when, frame_cycle, names[bit_index], expected[6 - bit_index],
                                 actual[6 - bit_index]);
                end
            end
        end
        check_bit_changes(when);
    endtask

    // Check gain against the resets of the sample before
    // This rule does not use the model. gain may change only between two samples of which the
    // first saw the post-amplifier in reset.
    logic last_gain = 1'bx;
    logic last_rst_post = 1'bx;

    task automatic check_bit_changes(string when);
        if (!$isunknown(last_gain) && gain !== last_gain && last_rst_post !== 1'b1) begin
            failures++;
            if (failures <= REPORTED_MISMATCHES)
                $display("sequencer_tb: gain changed at %0d ns (%s, cycle %0d) outside reset", $time, when,
                         frame_cycle);
        end
        last_gain = gain;
        last_rst_post = rst_post;
    endtask

    // Check every change of range against the clock and the resets
    // This rule does not use the model either. range may change only on a falling edge of clk at
    // which rst_int and rst_post have both been high since the last rising edge, and both must stay
    // high to the next rising edge. The bench's own edge blocks run before the outputs update.
    realtime last_rise = -1.0;
    realtime last_fall = -1.0;
    realtime last_reset_change = 0.0;
    logic last_range = 1'bx;
    bit range_change_open = 1'b0;

    always @(posedge clk) begin
        last_rise = $realtime;
        range_change_open = 1'b0;
    end

    always @(negedge clk) last_fall = $realtime;

    always @(rst_int or rst_post) begin
        last_reset_change = $realtime;
        if (range_change_open) begin
            failures++;
            if (failures <= REPORTED_MISMATCHES)
                $display("sequencer_tb: a reset fell at %0d ns (cycle %0d) before the rising edge after a range change",
                         $time, frame_cycle);
        end
        range_change_open = 1'b0;
    end

    always @(range) begin
        if (!$isunknown(last_range) && checking) begin
            checks++;
            if ($realtime != last_fall) begin
                failures++;
                if (failures <= REPORTED_MISMATCHES)
                    $display("sequencer_tb: range changed at %0d ns (cycle %0d) away from a falling edge", $time,
                             frame_cycle);
            end else if (!(rst_int === 1'b1 && rst_post === 1'b1) || last_reset_change > last_rise
                         || last_rise < 0.0) begin
                failures++;
                if (failures <= REPORTED_MISMATCHES)
                    $display("sequencer_tb: range changed at %0d ns (cycle %0d) without both resets high since the rising edge",
                             $time, frame_cycle);
            end
            range_change_open = 1'b1;
        end
        last_range = range;
    end

    // Sample each half of every cycle, away from the edges
    always @(posedge clk) begin
        if (checking) begin
            #(PERIOD / 4) check("high phase");
            #(PERIOD / 2) check("low phase");
        end
    end

    // Stimulus helpers
    // Inputs change only in these slots, clear of both clock edges and of the sample points.
    function automatic int slot(int index);
        case (index)
            0: return 300;
            1: return 800;
            2: return 1700;
            3: return 2000;
            4: return 2900;
            5: return 3300;
            6: return 4200;
            default: return 4600;
        endcase
    endfunction

    task automatic to_slot(int offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic run_cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // Wait for a slot of the next cycle that has the given row of the frame table
    task automatic to_cycle(int cycle, int offset);
        int guard = 0;
        do begin
            @(posedge clk);
            #1;
            guard++;
        end while (frame_cycle != cycle && guard <= 2 * FRAME_CYCLES);
        if (frame_cycle != cycle) begin
            failures++;
            $display("sequencer_tb: the model never reached cycle %0d", cycle);
        end
        #(offset - 1);
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        #1 check("just after assertion");
    endtask

    function automatic int random_below(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    initial begin
        void'($value$plusargs("seed=%d", seed));
        $display("sequencer_tb: seed %0d", seed);

        // Power-up reset with gain10 and range1p high, then each low apart while still in reset
        #100 rst_n = 1'b0;
        gain10 = 1'b1;
        range1p = 1'b1;
        @(posedge clk);
        checking = 1'b1;
        run_cycles(2);
        to_slot(slot(1));
        gain10 = 1'b0;
        run_cycles(2);
        to_slot(slot(6));
        range1p = 1'b0;
        run_cycles(1);
        to_slot(slot(3));
        range1p = 1'b1;
        gain10 = 1'b1;
        run_cycles(1);
        to_slot(slot(5));
        range1p = 1'b0;
        gain10 = 1'b0;
        run_cycles(2);

        // Release in the low phase, then move gain10 in and out of cycle 0
        to_slot(slot(4));
        rst_n = 1'b1;
        to_cycle(5, slot(2));
        gain10 = 1'b1;
        to_cycle(2, slot(0));
        gain10 = 1'b0;
        to_cycle(0, slot(5));
        gain10 = 1'b1;

        // Toggle range1p in every cycle of two frames, in each phase of every cycle once
        for (int cycle = 0; cycle < 2 * FRAME_CYCLES; cycle++) begin
            to_cycle(cycle % FRAME_CYCLES, slot((3 * (cycle % FRAME_CYCLES) + 4 * (cycle / FRAME_CYCLES)) % 8));
            range1p = ~range1p;
        end
        to_cycle(2, slot(0));

        // Change range between frames, with gain10 and apart
        to_cycle(7, slot(1));
        range1p = ~range1p;
        gain10 = ~gain10;
        to_cycle(9, slot(4));
        range1p = ~range1p;
        to_cycle(4, slot(6));
        gain10 = ~gain10;
        to_cycle(0, slot(2));
        range1p = ~range1p;
        gain10 = ~gain10;
        to_cycle(19, slot(7));
        range1p = ~range1p;
        to_cycle(0, slot(0));
        gain10 = ~gain10;
        to_cycle(1, slot(3));
        range1p = ~range1p;
        to_cycle(2, slot(0));

        // Change both in the low phase of cycle 0, where gain is loaded and the range waits a frame
        to_cycle(0, slot(4));
        range1p = ~range1p;
        gain10 = ~gain10;
        to_cycle(2, slot(0));

        // Change range1p in mid-frame and reset before cycle 0, so that the reset loads it
        to_cycle(10, slot(5));
        range1p = ~range1p;
        to_cycle(12, slot(2));
        assert_reset();
        run_cycles(2);
        to_slot(slot(4));
        rst_n = 1'b1;
        to_cycle(3, slot(0));

        // Assert in cycle 19 while valid is high, and release in the high phase
        to_cycle(19, slot(3));
        assert_reset();
        run_cycles(1);
        to_slot(slot(1));
        rst_n = 1'b1;

        // Assert in cycle 1 while valid is high, and in cycle 18 while trk_f is high
        to_cycle(18, slot(0));
        to_cycle(1, slot(5));
        assert_reset();
        to_slot(slot(6));
        rst_n = 1'b1;
        to_cycle(18, slot(0));
        assert_reset();
        to_slot(slot(7));
        rst_n = 1'b1;

        // Pulse rst_n between two edges
        to_cycle(10, slot(0));
        assert_reset();
        #499 rst_n = 1'b1;
        to_cycle(3, slot(0));

        // Random gain and range changes and resets
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            to_slot(slot(random_below(8)));
            if (random_below(4) == 0) gain10 = ~gain10;
            if (random_below(4) == 0) range1p = ~range1p;
            if (random_below(200) == 0) begin
                assert_reset();
                run_cycles(random_below(4));
                to_slot(slot(random_below(8)));
                rst_n = 1'b1;
            end
        end
        run_cycles(2 * FRAME_CYCLES);

        // Fail a bench that never exercised its rules
        if (valid_samples == 0 || gain_loads == 0 || gain_holds == 0 || mid_frame_resets < 4
            || releases < 4) begin
            failures++;
            $display("sequencer_tb: coverage too thin: %0d valid samples, %0d gain loads, %0d held gain changes, %0d mid-frame resets, %0d releases",
                     valid_samples, gain_loads, gain_holds, mid_frame_resets, releases);
        end
        // A move in the high phase of cycle 0 or the low phase of cycle 19 is loaded at once
        if (range_loads == 0 || range_loads_in_reset == 0 || range_deferrals == 0 || range_holds == 0
            || joint_loads == 0 || range_only_loads == 0 || gain_only_loads == 0 || range_moved_halves != '1
            || range_held_halves[2 * FRAME_CYCLES - 2:1] != '1) begin
            failures++;
            $display("sequencer_tb: range coverage too thin: %0d range loads, %0d in reset, %0d deferred after an assertion, %0d held range changes, range1p moved in half-cycles %b, held in half-cycles %b, %0d joint, %0d range-only and %0d gain-only loads",
                     range_loads, range_loads_in_reset, range_deferrals, range_holds, range_moved_halves,
                     range_held_halves, joint_loads, range_only_loads, gain_only_loads);
        end

        $display("sequencer_tb: %0d valid samples, %0d gain loads, %0d held gain changes, %0d mid-frame resets, %0d releases",
                 valid_samples, gain_loads, gain_holds, mid_frame_resets, releases);
        $display("sequencer_tb: %0d range loads, %0d in reset, %0d deferred after an assertion, %0d held range changes, %0d joint, %0d range-only and %0d gain-only loads",
                 range_loads, range_loads_in_reset, range_deferrals, range_holds, joint_loads, range_only_loads,
                 gain_only_loads);
        $display("sequencer_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
