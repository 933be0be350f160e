// Sturdy MASH modulator, real-number model
`timescale 1ns / 1ps

module sturdy_model (
    input  logic       clk,
    input  logic       rst_n,
    output logic       hi,
    output logic       lo,
    output logic [6:0] t
);

    localparam int ELEMENTS = 15;
    localparam int FLASH = 7;
    localparam real PI = 3.14159265358979;

    // Loop filter, one side of each differential pair
    real rin = 200.02e3;
    real r2 = 6.0007e6;
    real rz = 1.1624e6;
    real c1 = 14.647e-12;
    real c2 = 12.034e-12;
    real rc_scale = 1.0;

    // OTAs with their loads
    real ota1_a0 = 3000.0;
    real ota1_gbw = 2.0e6;
    real ota1_swing = 1.2;
    real ota1_offset = 0.0;
    real ota2_a0 = 3000.0;
    real ota2_gbw = 2.0e6;
    real ota2_swing = 1.2;
    real ota2_offset = 0.0;

    // DAC elements: 0 to 3 follow HI, 4 to 7 follow !LO, 8 to 14 follow T[6:0].
    // Each weight is one side's current, so the differential current is twice the sum.
    real dac_unit [ELEMENTS];
    real dac_offset = 0.0;

    // Residue array and thresholds, differential volts at the top plates
    real d1eff = 0.16;
    real k0 = 7.2076e-3;
    real coarse_high = 0.08;
    real coarse_low = -0.08;
    real flash_threshold [FLASH];

    // Input, noise and clock
    real vref = 0.9;
    real clock_hz = 256.0e3;
    real amplitude = 0.7071;
    real frequency = 1.0e3;
    real dc = 0.0;
    real noise_sigma = 0.0;
    int substeps = 128;

    // State
    real vc1, x1, vc2, y;
    real model_time;
    real noise_value;
    logic [ELEMENTS-1:0] elements;
    logic next_hi, next_lo;
    logic [FLASH-1:0] next_t;
    int code, next_code;
    longint unsigned random_state;
    int codes_file;
    int states_file;

    // Read the block parameters from plusargs; with +require_parameters every one must be given
    bit require_parameters;
    int missing;

    function automatic real take(input string name, input real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given)) return given;
        if (require_parameters) begin
            $display("sturdy_model: parameter %0s is missing", name);
            missing++;
        end
        return value;
    endfunction

    task automatic read_parameters();
        require_parameters = $test$plusargs("require_parameters");
        missing = 0;
        rin = take("rin", rin);
        r2 = take("r2", r2);
        rz = take("rz", rz);
        c1 = take("c1", c1);
        c2 = take("c2", c2);
        ota1_a0 = take("ota1_a0", ota1_a0);
        ota1_gbw = take("ota1_gbw", ota1_gbw);
        ota1_swing = take("ota1_swing", ota1_swing);
        ota1_offset = take("ota1_offset", ota1_offset);
        ota2_a0 = take("ota2_a0", ota2_a0);
        ota2_gbw = take("ota2_gbw", ota2_gbw);
        ota2_swing = take("ota2_swing", ota2_swing);
        ota2_offset = take("ota2_offset", ota2_offset);
        dac_offset = take("dac_offset", dac_offset);
        for (int element = 0; element < ELEMENTS; element++)
            dac_unit[element] = take($sformatf("dac_unit_%0d", element), dac_unit[element]);
        d1eff = take("d1eff", d1eff);
        k0 = take("k0", k0);
        coarse_high = take("coarse_high", coarse_high);
        coarse_low = take("coarse_low", coarse_low);
        for (int level = 0; level < FLASH; level++)
            flash_threshold[level] = take($sformatf("flash_%0d", level), flash_threshold[level]);
        vref = take("vref", vref);
        clock_hz = take("clock_hz", clock_hz);
        noise_sigma = take("noise_sigma", noise_sigma);
        if (missing > 0) $fatal(1, "sturdy_model: %0d parameters missing", missing);
    endtask

    // Draw a unit normal from a xorshift generator, the same in every simulator
    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 7;
        random_state ^= random_state << 17;
        return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real first, second;
        first = uniform();
        second = uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    // Differential input, half FS = VREF
    function automatic real input_voltage(input real time_s);
        return vref * (dc + amplitude * $sin(2.0 * PI * frequency * time_s)) + noise_value;
    endfunction

    // Current that the DAC pushes into the first virtual grounds
    function automatic real dac_current();
        real total;
        total = dac_offset;
        for (int element = 0; element < ELEMENTS; element++)
            total += elements[element] ? -dac_unit[element] : dac_unit[element];
        return 2.0 * total;
    endfunction

    // Advance both integrators by one half clock
    // The OTA poles are far faster than the clock, so each output relaxes exactly toward
    // its settled value over a sub-step while the slow capacitor voltages are stepped.
    task automatic advance_half(input bit reset);
        real step, rin_now, r2_now, rz_now, c1_now, c2_now, ratio;
        real vg1, i1, i2, target, rate;
        real idac;
        step = 0.5 / clock_hz / substeps;
        rin_now = rin;
        r2_now = r2;
        rz_now = rz;

        // Scale RC by the capacitors, so the DAC and input resistors keep their ratio
        c1_now = c1 * rc_scale;
        c2_now = c2 * rc_scale;
        ratio = rz_now / r2_now;
        idac = dac_current();
        for (int index = 0; index < substeps; index++) begin

            // First integrator: vc1 = vg1 + x1 across C1
            vg1 = vc1 - x1;
            i1 = (input_voltage(model_time) - vg1) / rin_now + idac;
            vc1 += i1 * step / c1_now;
            rate = 2.0 * PI * ota1_gbw * (1.0 + 1.0 / ota1_a0);
            target = ota1_a0 / (ota1_a0 + 1.0) * (vc1 + ota1_offset);
            x1 = target + (x1 - target) * $exp(-rate * step);
            if (x1 > ota1_swing) x1 = ota1_swing;
            if (x1 < -ota1_swing) x1 = -ota1_swing;

            // Second integrator: vg2 + y = i2 Rz + vc2 across Rz and C2
            i2 = (x1 - (x1 * ratio + vc2 - y) / (1.0 + ratio)) / r2_now;
            vc2 += i2 * step / c2_now;
            rate = 2.0 * PI * ota2_gbw * (1.0 / (1.0 + ratio) + 1.0 / ota2_a0);
            target = (ota2_a0 / (1.0 + ratio) * (ratio * x1 + vc2) + ota2_a0 * ota2_offset)
                     / (ota2_a0 / (1.0 + ratio) + 1.0);
            y = target + (y - target) * $exp(-rate * step);
            if (y > ota2_swing) y = ota2_swing;
            if (y < -ota2_swing) y = -ota2_swing;

            // Hold both capacitors shorted in reset
            if (reset) begin
                vc1 = 0.0;
                vc2 = 0.0;
            end
            model_time += step;
        end
    endtask

    // Quantize the top plates: ELD step, 1.5-bit decision, C_V1 step, flash
    task automatic quantize();
        real top, residue;
        int v1, count;
        top = y - k0 * code;
        next_hi = top > coarse_high;
        next_lo = top < coarse_low;
        v1 = int'(next_hi) - int'(next_lo);
        residue = top - d1eff * v1;
        count = 0;
        for (int level = 0; level < FLASH; level++) begin
            next_t[level] = residue > flash_threshold[level];
            count += next_t[level];
        end
        next_code = 8 * v1 + 2 * count - 7;
    endtask

    // Latch the code and switch the DAC elements
    // The outputs take nonblocking assignments, so logic clocked on the same fall reads the
    // previous code, as it would behind the real latches.
    task automatic latch(input logic new_hi, input logic new_lo, input logic [FLASH-1:0] new_t);
        hi <= new_hi;
        lo <= new_lo;
        t <= new_t;
        code = 8 * (int'(new_hi) - int'(new_lo)) + 2 * $countones(new_t) - 7;
        for (int element = 0; element < 4; element++) begin
            elements[element] = new_hi;
            elements[element + 4] = !new_lo;
        end
        for (int level = 0; level < FLASH; level++)
            elements[level + 8] = new_t[level];
    endtask

    // Start from nominal values and the balanced reset code
    initial begin
        string path;
        int seed;
        real start;
        for (int element = 0; element < ELEMENTS; element++) dac_unit[element] = 0.45 / 3.0003e6;
        for (int level = 0; level < FLASH; level++) flash_threshold[level] = 0.04 * (level - 3);
        read_parameters();
        void'($value$plusargs("rc_scale=%f", rc_scale));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("dc=%f", dc));
        void'($value$plusargs("substeps=%d", substeps));
        seed = 1;
        void'($value$plusargs("seed=%d", seed));
        random_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
        vc1 = 0.0;
        vc2 = 0.0;
        x1 = 0.0;
        y = 0.0;
        model_time = 0.0;
        noise_value = 0.0;
        latch(1'b0, 1'b0, 7'b0000111);
        codes_file = 0;
        if ($value$plusargs("codes=%s", path)) codes_file = $fopen(path, "w");
        states_file = 0;
        if ($value$plusargs("states=%s", path)) states_file = $fopen(path, "w");

        // Rail starts for the recovery test: outputs at a rail, capacitors to match
        if ($value$plusargs("x1_start=%f", start)) begin
            x1 = start * ota1_swing;
            vc1 = x1;
        end
        if ($value$plusargs("y_start=%f", start)) begin
            y = start * ota2_swing;
            vc2 = y;
        end
    end

    // CLK rise: the DAC has held the last code since the fall, then the quantizer samples
    always @(posedge clk) begin
        advance_half(!rst_n);
        quantize();
        if (states_file != 0 && rst_n) $fdisplay(states_file, "%.6e %.6e", x1, y);
    end

    // CLK fall: the DAC held the last code through the high phase, then the new code is latched
    always @(negedge clk) begin
        advance_half(!rst_n);
        if (!rst_n) latch(1'b0, 1'b0, 7'b0000111);
        else latch(next_hi, next_lo, next_t);
        if (codes_file != 0 && rst_n) $fdisplay(codes_file, "%0d", code);
        noise_value = noise_sigma * normal();
    end

endmodule
