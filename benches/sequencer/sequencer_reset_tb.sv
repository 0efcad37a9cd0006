// Sequencer reset test

`timescale 1ns / 1ps

// One power-up of the sequencer, with every flip-flop at x
module power_up #(
    parameter CLOCK_HIGH_FIRST = 0,
    parameter ASSERT_AT = 0,
    parameter NAME = "power-up"
);

    localparam int PERIOD = 5000;
    localparam int STEP = 100;
    localparam int STEPS = 3000;
    localparam int REPORTED_UNKNOWNS = 10;

    logic clk = CLOCK_HIGH_FIRST ? 1'b1 : 1'b0;
    logic rst_n = ASSERT_AT == 0 ? 1'b0 : 1'bx;
    logic gain10 = 1'b1;
    logic range1p = 1'b0;
    wire rst_int, rst_post, gain, range, trk_i, trk_f, valid;

    int checks = 0;
    int failures = 0;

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
    always #(3 * PERIOD + 700) gain10 = ~gain10;
    always #(5 * PERIOD + 1300) range1p = ~range1p;

    // Note when each output must be known
    // gain is loaded on the first rising edge in reset, and range on the falling edge after it.
    // The other outputs are cleared when rst_n falls, but a level held from time zero gives the
    // simulator no edge, so they then wait for the synchroniser to pass the low level on that
    // same falling edge.
    bit rise_seen = 1'b0;
    bit fall_after_rise_seen = 1'b0;
    bit assertion_seen = 1'b0;

    always @(posedge clk) rise_seen = 1'b1;
    always @(negedge clk) if (rise_seen) fall_after_rise_seen = 1'b1;
    always @(negedge rst_n) assertion_seen = 1'b1;

    // Check every output between the clock edges
    initial begin
        #(STEP / 2);
        repeat (STEPS) begin
            if (rise_seen) begin
                checks++;
                if ($isunknown(gain)) report("gain", gain);
            end
            if (fall_after_rise_seen) begin
                checks++;
                if ($isunknown(range)) report("range", range);
            end
            if (assertion_seen || fall_after_rise_seen) begin
                checks += 5;
                if ($isunknown(rst_int)) report("rst_int", rst_int);
                if ($isunknown(rst_post)) report("rst_post", rst_post);
                if ($isunknown(trk_i)) report("trk_i", trk_i);
                if ($isunknown(trk_f)) report("trk_f", trk_f);
                if ($isunknown(valid)) report("valid", valid);
            end
            #(STEP);
        end
        if (!rise_seen || !fall_after_rise_seen) begin
            failures++;
            $display("sequencer_reset_tb: %s: the clock never ran", NAME);
        end
    end

    task automatic report(string output_name, logic value);
        failures++;
        if (failures <= REPORTED_UNKNOWNS)
            $display("sequencer_reset_tb: %s: %s is %b at %0d ns", NAME, output_name, value, $time);
    endtask

    // Release, run three frames, reset in mid-frame and run again
    initial begin
        if (ASSERT_AT != 0) #(ASSERT_AT) rst_n = 1'b0;
        #(17300 - ASSERT_AT) rst_n = 1'b1;
        #(40 * PERIOD) rst_n = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
    end

endmodule


module sequencer_reset_tb;

    localparam int RUN_TIME = 300000;

    power_up #(.CLOCK_HIGH_FIRST(0), .ASSERT_AT(0), .NAME("held low, clock low first")) held_low ();
    power_up #(.CLOCK_HIGH_FIRST(1), .ASSERT_AT(0), .NAME("held low, clock high first")) clock_high ();
    power_up #(.CLOCK_HIGH_FIRST(0), .ASSERT_AT(100), .NAME("asserted at 100 ns")) asserted ();

    initial begin
        #(RUN_TIME + 1);
        $display("sequencer_reset_tb: %0d checks, %0d failures",
                 held_low.checks + clock_high.checks + asserted.checks,
                 held_low.failures + clock_high.failures + asserted.failures);
        $finish;
    end

endmodule
