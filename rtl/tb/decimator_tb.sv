// Decimator against a direct sinc3 convolution

`timescale 1ns / 1ps

module decimator_tb;

    localparam realtime HALF_PERIOD = 1953.125;
    localparam int RATIO = 32;
    localparam int TAPS = 3 * (RATIO - 1) + 1;
    localparam int FULL_SCALE = 15 * RATIO * RATIO * RATIO;
    localparam int MIN_COMPARED = 100;
    localparam realtime LATCH_DELAY = 5.0;

    // The synchroniser releases the integrators at the second fall after
    // RST_N rises, so the code of the third fall is the first integrated.
    // The output of fall n holds the codes up to fall n - 3.
    localparam int FIRST_SAMPLE = 3;
    localparam int LATENCY = 3;
    localparam int FIRST_OUTPUT = FIRST_SAMPLE + RATIO - 1;

    logic               clk = 1'b1;
    logic               rst_n = 1'b0;
    logic               hi, lo;
    logic        [6:0]  t;
    logic               hi_latched, lo_latched;
    logic        [6:0]  t_latched;
    logic signed [19:0] data;
    logic               valid;

    sturdy_model model (.clk(clk), .rst_n(rst_n), .hi(hi), .lo(lo), .t(t));

    // Deliver the codes a few ns after the fall, as the modulator's latches
    // do, so the decimator never races the model on that edge
    assign #(LATCH_DELAY) {hi_latched, lo_latched, t_latched} = {hi, lo, t};

    decimator dut (
        .CLK(clk), .RST_N(rst_n), .HI(hi_latched), .LO(lo_latched), .T(t_latched),
        .DATA(data), .VALID(valid)
    );

    always #(HALF_PERIOD) clk = ~clk;

    longint kernel [TAPS];
    int     codes [$];
    int     outputs = 400;
    int     falls = 0;
    int     compared = 0;
    int     mismatches = 0;
    int     missing = 0;
    int     unexpected = 0;
    int     largest = 0;
    int     failures;
    bit     released = 1'b0;

    // Build the kernel as three boxcars in turn
    function automatic void build_kernel();
        longint once [TAPS];
        longint twice [TAPS];
        for (int i = 0; i < TAPS; i++) begin
            once[i] = i < RATIO ? 1 : 0;
            twice[i] = 0;
            kernel[i] = 0;
        end
        for (int i = 0; i < TAPS; i++)
            for (int j = 0; j < RATIO && j <= i; j++) twice[i] += once[i - j];
        for (int i = 0; i < TAPS; i++)
            for (int j = 0; j < RATIO && j <= i; j++) kernel[i] += twice[i - j];
    endfunction

    function automatic int code_of(logic high, logic low, logic [6:0] thermometer);
        int count = 0;
        for (int i = 0; i < 7; i++) count += thermometer[i] ? 1 : 0;
        return 8 * (int'(high) - int'(low)) + 2 * count - 7;
    endfunction

    // Convolve the codes up to fall n - LATENCY
    function automatic longint reference(int fall);
        longint sum = 0;
        int last = fall - LATENCY;
        for (int j = 0; j < TAPS; j++)
            if (last - j >= FIRST_SAMPLE) sum += kernel[j] * codes[last - j];
        return sum;
    endfunction

    // Count the falls after the release
    always @(negedge clk)
        if (released) falls++;

    // Check the output, then log the code that the next fall samples
    always @(posedge clk)
        if (released) begin
            bit expected;
            longint want;
            int magnitude;
            expected = falls >= FIRST_OUTPUT && (falls - FIRST_OUTPUT) % RATIO == 0;
            if (valid === 1'b1 && expected) begin
                want = reference(falls);
                compared++;
                if ($isunknown(data) || longint'(data) != want) begin
                    mismatches++;
                    if (mismatches <= 10)
                        $display("mismatch at fall %0d: DATA %0d, reference %0d", falls, data, want);
                end
                if (!$isunknown(data)) begin
                    magnitude = data < 0 ? -int'(data) : int'(data);
                    if (magnitude > largest) largest = magnitude;
                end
                if (compared % 50 == 0)
                    $display("output %0d of %0d: DATA %0d, reference %0d, mismatches %0d",
                             compared, outputs, data, want, mismatches);
            end else if (expected) begin
                missing++;
                $display("missing output at fall %0d", falls);
            end else if (valid !== 1'b0) begin
                unexpected++;
                $display("unexpected VALID at fall %0d", falls);
            end
            codes.push_back(code_of(hi_latched, lo_latched, t_latched));
        end

    initial begin
        void'($value$plusargs("outputs=%d", outputs));
        build_kernel();
        codes.push_back(0);

        // Hold the reset for a few clocks and release it after a fall
        repeat (4) @(negedge clk);
        #(100);
        rst_n = 1'b1;
        released = 1'b1;
        $display("reset released at %0.1f ns", $realtime);

        wait (compared + missing >= outputs);
        @(negedge clk);

        failures = mismatches + missing + unexpected;
        if (compared < MIN_COMPARED) begin
            $display("only %0d outputs compared", compared);
            failures += MIN_COMPARED - compared;
        end
        $display("compared %0d, mismatches %0d, missing %0d, unexpected %0d", compared, mismatches, missing, unexpected);
        $display("largest |DATA| %0d of %0d", largest, FULL_SCALE);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
