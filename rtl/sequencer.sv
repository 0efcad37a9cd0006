// Phase sequencer

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic gain10,
    input  logic range1p,
    output logic rst_int,
    output logic rst_post,
    output logic gain,
    output logic range,
    output logic trk_i,
    output logic trk_f,
    output logic valid
);

    localparam logic [4:0] LAST_CYCLE = 5'd19;
    localparam logic [4:0] SAMPLE_I_CYCLE = 5'd2;
    localparam logic [4:0] SAMPLE_F_CYCLE = 5'd18;

    logic [1:0] release_sync;
    logic       active_n;
    logic [4:0] cycle;
    logic [4:0] next_cycle;
    logic       done;
    logic       next_done;
    logic       range_load;

    // Synchronise the release of rst_n
    // rst_n is asserted at once but released on clk, because the bench drives it with no
    // relation to clk and a release inside the recovery window could start a wrong count.
    // The second stage takes the falling edge, so the release reaches the other flip-flops
    // half a period away from any rising edge, far outside their recovery and removal windows.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync[0] <= 1'b0;
        else release_sync[0] <= 1'b1;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) release_sync[1] <= 1'b0;
        else release_sync[1] <= release_sync[0];
    end

    assign active_n = release_sync[1];

    // Count the 20 cycles of a frame
    assign next_cycle = (cycle == LAST_CYCLE) ? 5'd0 : cycle + 5'd1;

    always_ff @(posedge clk or negedge active_n) begin
        if (!active_n) cycle <= 5'd0;
        else cycle <= next_cycle;
    end

    // Set done when V_f is held
    assign next_done = done | (cycle == SAMPLE_F_CYCLE);

    always_ff @(posedge clk or negedge active_n) begin
        if (!active_n) done <= 1'b0;
        else done <= next_done;
    end

    // Register the outputs of the coming cycle
    always_ff @(posedge clk or negedge active_n) begin
        if (!active_n) begin
            rst_int <= 1'b1;
            rst_post <= 1'b1;
            trk_i <= 1'b0;
            trk_f <= 1'b0;
            valid <= 1'b0;
        end else begin
            rst_int <= next_cycle == 5'd0;
            rst_post <= next_cycle <= 5'd1;
            trk_i <= next_cycle == SAMPLE_I_CYCLE;
            trk_f <= next_cycle == SAMPLE_F_CYCLE;
            valid <= next_done & (next_cycle == LAST_CYCLE || next_cycle <= 5'd1);
        end
    end

    // Load the gain in reset and at the end of cycle 0
    // gain has no asynchronous clear, because a clear at the assertion of rst_n would change
    // it on the same instant as rst_int and rst_post rise. rst_n can enter the load condition
    // directly, because cycle stays 0 across its release, so gain is known from the first
    // edge in reset.
    always_ff @(posedge clk) begin
        if (!rst_n || cycle == 5'd0) gain <= gain10;
    end

    // Allow a range load in each period that begins in reset or in cycle 0
    // The flag is set only on a rising edge, unlike rst_int, so that a reset asserted in the
    // high phase cannot load range just after rst_int rises. rst_n makes it known from the
    // first edge in reset.
    always_ff @(posedge clk) begin
        range_load <= !rst_n || !active_n || next_cycle == 5'd0;
    end

    // Load the range on the falling edge in the middle of cycle 0
    // range then changes 2.5 us after rst_int rises and 2.5 us before it falls, because the
    // charge of C_X must be reset with C_F. On the edge that ends cycle 0 the change would
    // connect or park C_X just as the integrator leaves reset. Like gain, range has no
    // asynchronous clear.
    always_ff @(negedge clk) begin
        if (range_load) range <= range1p;
    end

endmodule
