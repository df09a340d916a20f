// Fresma controller

module fresma_ctrl #(
    // Bench mode_change needs one period at worst (first sample after FAST rises 23 mV off at ss_hot at the sampling instant, every later one within 20 mV at every corner), so 4 leave three spare
    parameter int READY_PERIODS = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic speed,
    output logic fast,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(READY_PERIODS + 1);

    logic [1:0]            reset_pipe;
    logic                  reset_sync_n;
    logic                  speed_meta;
    logic                  speed_sync;
    logic [COUNT_BITS-1:0] remaining;
    logic                  ready_held;

    // Release the reset on a rising edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_sync_n = reset_pipe[1];

    // Synchronise SPEED
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            speed_meta <= 1'b0;
            speed_sync <= 1'b0;
        end else begin
            speed_meta <= speed;
            speed_sync <= speed_meta;
        end

    // Move FAST at the start of a reset phase and restart the count
    always_ff @(negedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            fast      <= 1'b0;
            remaining <= COUNT_BITS'(READY_PERIODS);
        end else if (speed_sync != fast) begin
            fast      <= speed_sync;
            remaining <= COUNT_BITS'(READY_PERIODS);
        end else if (remaining != 0) begin
            remaining <= remaining - 1'b1;
        end

    // Raise READY at the start of an amplify phase
    // The first synchroniser stage clears ready_held half a period before FAST can move, so the gate below never sees both inputs switch at once.
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n)
            ready_held <= 1'b0;
        else
            ready_held <= (remaining == 0) && (speed_meta == fast);

    // Drop READY as soon as SPEED leaves FAST
    assign ready = ready_held && (speed == fast);

endmodule
