// Fresma controller reset test

`timescale 1ns / 10ps

module fresma_ctrl_reset_tb;

    localparam int HALF_NS = 100;
    localparam int CYCLES = 40;

    logic clk;
    logic rst_n;
    logic speed_low;
    logic speed_high;
    wire  fast_low;
    wire  ready_low;
    wire  fast_high;
    wire  ready_high;

    // One controller ends in slow mode, the other in fast mode
    fresma_ctrl dut_low (
        .clk  (clk),
        .rst_n(rst_n),
        .speed(speed_low),
        .fast (fast_low),
        .ready(ready_low)
    );

    fresma_ctrl dut_high (
        .clk  (clk),
        .rst_n(rst_n),
        .speed(speed_high),
        .fast (fast_high),
        .ready(ready_high)
    );

    int unknown_outputs = 0;
    int failures = 0;
    int samples = 0;
    bit counting = 0;

    // Count unknown outputs once the reset is asserted
    initial begin
        #0.5;
        forever begin
            #1;
            if (counting) begin
                samples++;

                // Icarus 13 gives 1 for $isunknown of a concatenation of known bits, so the reduction is compared instead
                if ((^{fast_low, ready_low, fast_high, ready_high}) === 1'bx) begin
                    unknown_outputs++;
                    if (unknown_outputs <= 10)
                        $display("unknown output at %0.2f ns: fast %b%b ready %b%b",
                                 $realtime, fast_low, fast_high, ready_low, ready_high);
                end
            end
        end
    end

    initial begin
        $display("controller reset test: every input unknown before the reset");
        clk = 1'bx;
        rst_n = 1'bx;
        speed_low = 1'bx;
        speed_high = 1'bx;

        // Assert the reset while the clock is still unknown
        #40.37;
        rst_n = 1'b0;
        counting = 1;
        #20;
        clk = 1'b0;
        #20;
        speed_low = 1'b0;
        speed_high = 1'b1;

        // Release the reset with the clock running
        fork
            repeat (2 * CYCLES) #(HALF_NS) clk = ~clk;
            #300 rst_n = 1'b1;
        join

        // Both must have settled to their mode with READY high
        if (fast_low !== 1'b0 || ready_low !== 1'b1 || fast_high !== 1'b1 || ready_high !== 1'b1) begin
            failures++;
            $display("after %0d cycles: fast %b%b ready %b%b, wanted fast 01 ready 11",
                     CYCLES, fast_low, fast_high, ready_low, ready_high);
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $display("end of controller reset test");
        $finish;
    end

endmodule
