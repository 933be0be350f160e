// Sinc3 decimator by 32

module decimator (
    input  logic               CLK,
    input  logic               RST_N,
    input  logic               HI,
    input  logic               LO,
    input  logic        [6:0]  T,
    output logic signed [19:0] DATA,
    output logic               VALID
);

    localparam int WIDTH = 20;
    localparam int RATIO = 32;

    // Synchronise the reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Combine the stage codes
    // The modulator latches HI, LO and T on the CLK fall, so every fall here
    // samples the code that was latched at the fall before.
    logic [14:0]             elements;
    logic [3:0]              ones;
    logic signed [WIDTH-1:0] code;

    assign elements = {{4{HI}}, {4{~LO}}, T};

    always_comb begin
        ones = '0;
        for (int i = 0; i < 15; i++) ones = ones + {3'b000, elements[i]};
    end

    assign code = {{(WIDTH - 5){1'b0}}, ones, 1'b0} - WIDTH'(15);

    // Difference at the decimated rate
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic [$clog2(RATIO)-1:0] phase;

    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    // Integrate and decimate
    // The integrators wrap modulo 2^20, which the combs undo because the
    // output word holds the whole range of +-15 x 32^3.
    always_ff @(negedge CLK or negedge reset_n)
        if (!reset_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            delay1      <= '0;
            delay2      <= '0;
            delay3      <= '0;
            phase       <= '0;
            DATA        <= '0;
            VALID       <= 1'b0;
        end else begin
            integrator1 <= integrator1 + code;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
            phase       <= phase + 1'b1;
            VALID       <= phase == '1;
            if (phase == '1) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                DATA   <= comb3;
            end
        end

endmodule
