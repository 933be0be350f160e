// Decimator outputs after reset

`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam realtime HALF_PERIOD = 1953.125;
    localparam int CLOCKS = 200;

    logic               clk = 1'b1;
    logic               rst_n = 1'bx;
    logic               hi = 1'bx;
    logic               lo = 1'bx;
    logic        [6:0]  t = 7'bx;
    logic signed [19:0] data;
    logic               valid;

    decimator dut (
        .CLK(clk), .RST_N(rst_n), .HI(hi), .LO(lo), .T(t), .DATA(data), .VALID(valid)
    );

    always #(HALF_PERIOD) clk = ~clk;

    int  unknown = 0;
    int  samples = 0;
    int  seed = 7;
    logic [31:0] bits;
    bit  released = 1'b0;
    bit  drive_random = 1'b0;

    // Count unknown output bits on both clock phases
    task automatic sample();
        logic [20:0] word;
        word = {valid, data};
        samples++;
        for (int i = 0; i < 21; i++)
            if ($isunknown(word[i])) unknown++;
    endtask

    always @(posedge clk)
        if (released) sample();

    always @(negedge clk)
        if (released) begin
            #(10);
            sample();
        end

    // Change the inputs a few ns after each fall, as the modulator does
    always @(negedge clk)
        if (drive_random) begin
            #(5);
            bits = $random(seed);
            hi = bits[0];
            lo = !bits[0] && bits[1];
            t  = 7'((1 << bits[6:4]) - 1);
        end

    initial begin
        // Power up with the reset low and the inputs unknown
        #(500);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);

        // Release after a fall, with known inputs from then on
        #(100);
        drive_random = 1'b1;
        rst_n = 1'b1;
        released = 1'b1;
        $display("reset released at %0.1f ns", $realtime);
        repeat (CLOCKS) @(negedge clk);
        $display("%0d clocks after release, unknown bits %0d", CLOCKS, unknown);

        // Assert again in the middle of a high phase, with unknown inputs
        @(posedge clk);
        #(700);
        rst_n = 1'b0;
        drive_random = 1'b0;
        #(10);
        hi = 1'bx;
        lo = 1'bx;
        t = 7'bx;
        repeat (3) @(negedge clk);
        #(100);
        drive_random = 1'b1;
        rst_n = 1'b1;
        $display("second release at %0.1f ns", $realtime);
        repeat (CLOCKS) @(negedge clk);
        #(20);

        $display("%0d samples of 21 bits", samples);
        if (samples < 4 * CLOCKS) begin
            $display("too few samples");
            unknown += 21 * (4 * CLOCKS - samples);
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
