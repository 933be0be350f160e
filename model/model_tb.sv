// Model testbench: clock, reset and run length
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD_NS = 3906.25;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic hi, lo;
    logic [6:0] t;
    int clocks = 100;
    int reset_clocks = 3;

    sturdy_model modulator (.clk(clk), .rst_n(rst_n), .hi(hi), .lo(lo), .t(t));

    // Clock starts low, as in the transistor testbenches
    always #(PERIOD_NS / 2.0) clk = !clk;

    initial begin
        void'($value$plusargs("clocks=%d", clocks));
        void'($value$plusargs("reset_clocks=%d", reset_clocks));

        // Release reset just after a CLK fall
        if (reset_clocks > 0) begin
            repeat (reset_clocks) @(negedge clk);
            #10 rst_n = 1'b1;
        end else begin
            rst_n = 1'b1;
        end

        // Run the codes out
        repeat (clocks) @(negedge clk);
        #1;
        $display("model_tb: %0d clocks after reset", clocks);
        $finish;
    end

endmodule
