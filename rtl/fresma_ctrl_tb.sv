// Fresma controller testbench

`timescale 1ns / 10ps

module fresma_ctrl_tb;

    localparam int SEED_DEFAULT = 1931;
    localparam int CHANGES = 400;
    localparam int CYCLES = 6000;
    localparam int RESETS = 3;
    localparam int FAST_HALF_NS = 100;
    localparam int SLOW_HALF_NS = 400;
    localparam int SHOWN_MAX = 10;

    // Asynchronous events land this far past a whole nanosecond, where the clock never moves
    localparam real OFFSET_NS = 0.37;
    localparam real SETTLE_NS = 0.2;

    logic clk = 1'b0;
    logic rst_n;
    logic speed = 1'b0;
    wire  fast;
    wire  ready;

    fresma_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .speed(speed),
        .fast (fast),
        .ready(ready)
    );

    int seed;
    int periods;
    int rising_edges = 0;
    int changes_made = 0;
    int resets_made = 0;
    int failures = 0;
    int checks = 0;

    // Coverage
    int fast_rises = 0;
    int fast_falls = 0;
    int ready_rises = 0;
    int drops_while_ready = 0;

    // Reference model, one step per clock edge
    bit model_fast;
    bit model_first;
    bit model_second;
    bit model_allowed;
    int model_release;
    int model_quiet;

    function automatic bit model_ready();
        return model_allowed && (speed == model_fast);
    endfunction

    task automatic model_reset();
        model_release = 0;
        model_first = 0;
        model_second = 0;
        model_fast = 0;
        model_allowed = 0;
        model_quiet = 0;
    endtask

    always @(negedge rst_n) model_reset();

    // Rising edge: the reset leaves after two edges, then SPEED moves along its two stages
    always @(posedge clk)
        if (rst_n) begin
            if (model_release < 2) begin
                model_release++;
            end else begin
                model_allowed = (model_quiet >= periods) && (model_first == model_fast);
                model_second = model_first;
                model_first = speed;
            end
        end

    // Falling edge: FAST takes the second stage, and the quiet count restarts
    always @(negedge clk)
        if (rst_n && model_release == 2) begin
            if (model_second != model_fast) begin
                model_fast = model_second;
                model_quiet = 0;
                if (model_fast) fast_rises++;
                else fast_falls++;
            end else if (model_quiet < periods) begin
                model_quiet++;
            end
        end

    // Compare both outputs with the model
    task automatic check(string event_name);
        bit wanted_ready;
        wanted_ready = model_ready();
        checks++;
        if (fast !== model_fast || ready !== wanted_ready) begin
            failures++;
            if (failures <= SHOWN_MAX)
                $display("mismatch at %0.2f ns after %s: fast %b ready %b, model fast %b ready %b",
                         $realtime, event_name, fast, ready, model_fast, wanted_ready);
        end
    endtask

    always @(clk) begin
        #(SETTLE_NS);
        check("a clock edge");
    end

    always @(speed) begin
        #(SETTLE_NS);
        check("a change of SPEED");
    end

    always @(rst_n) begin
        #(SETTLE_NS);
        check("a change of RST_N");
    end

    always @(posedge ready) ready_rises++;

    // Clock whose rate follows SPEED at once, as the system switches it
    initial begin
        int elapsed;
        elapsed = 0;
        while (rising_edges < CYCLES) begin
            #1;
            elapsed++;
            if (elapsed >= (speed ? FAST_HALF_NS : SLOW_HALF_NS)) begin
                clk = ~clk;
                elapsed = 0;
                if (clk) rising_edges++;
            end
        end
    end

    // Draw a wait in ns, from under a phase to beyond the slow-mode count
    function automatic int next_wait();
        int kind;
        kind = $unsigned($random(seed)) % 4;
        case (kind)
            0: return 1 + $unsigned($random(seed)) % 150;
            1: return 150 + $unsigned($random(seed)) % 1350;
            2: return 1500 + $unsigned($random(seed)) % 3500;
            default: return 5000 + $unsigned($random(seed)) % 7000;
        endcase
    endfunction

    // Move SPEED at seeded random times
    initial begin
        int wait_ns;
        #(500 + OFFSET_NS);
        for (int change = 0; change < CHANGES; change++) begin
            wait_ns = next_wait();
            #(wait_ns);
            if (ready) drops_while_ready++;
            speed = ~speed;
            changes_made++;
        end
    end

    // Pulse RST_N at seeded times while SPEED moves
    initial begin
        int low_ns;
        #(OFFSET_NS);
        rst_n = 1'b0;
        #300;
        rst_n = 1'b1;
        for (int reset = 1; reset <= RESETS; reset++) begin
            while (rising_edges < reset * CYCLES / (RESETS + 2)) @(posedge clk);
            #(1 + $unsigned($random(seed)) % 150 + OFFSET_NS);
            rst_n = 1'b0;
            low_ns = 1 + $unsigned($random(seed)) % 900;
            #(low_ns);
            rst_n = 1'b1;
            resets_made++;
        end
    end

    // Run, then report
    initial begin
        seed = SEED_DEFAULT;
        void'($value$plusargs("seed=%d", seed));

        // Take the count from the RTL, or from the command line for a gate netlist
`ifdef GATE_PERIODS
        periods = `GATE_PERIODS;
`else
        periods = dut.READY_PERIODS;
`endif
        model_reset();
        $display("controller testbench: seed %0d, READY_PERIODS %0d, %0d changes of SPEED, %0d cycles",
                 seed, periods, CHANGES, CYCLES);

        wait (rising_edges == CYCLES);
        #(2 * SETTLE_NS);

        if (changes_made != CHANGES) begin
            failures++;
            $display("only %0d of %0d changes of SPEED fell inside %0d cycles", changes_made, CHANGES, CYCLES);
        end
        if (resets_made != RESETS) begin
            failures++;
            $display("only %0d of %0d resets were made", resets_made, RESETS);
        end

        // Too little coverage fails the run
        if (fast_rises < 20 || fast_falls < 20 || ready_rises < 20 || drops_while_ready < 20) begin
            failures++;
            $display("coverage too low");
        end

        $display("coverage: FAST rose %0d and fell %0d times, READY rose %0d times, SPEED moved %0d times with READY high",
                 fast_rises, fast_falls, ready_rises, drops_while_ready);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("end of controller testbench");
        $finish;
    end

endmodule
