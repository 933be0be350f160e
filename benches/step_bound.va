// Solver step bound from a window level: 10 ns while the quantizer's phases run, 5 ns as a
// phase's inverter output falls, 1 ns over a logic edge, 0.5 ns over a comparator clock while
// the latches integrate, 0.2 ns while a latch regenerates (benches/step_guard.inc)
`include "disciplines.vams"

module step_bound(w);
    inout w;
    electrical w;

    parameter real sequence = 10e-9 from (0:inf);
    parameter real coarse = 5e-9 from (0:inf);
    parameter real logic = 1e-9 from (0:inf);
    parameter real approach = 0.5e-9 from (0:inf);
    parameter real decision = 0.2e-9 from (0:inf);

    // Levels 0.25, 0.5, 0.75, 0.875 and 1; the device draws no current
    analog begin
        if (V(w) > 0.9375)
            $bound_step(decision);
        else if (V(w) > 0.8125)
            $bound_step(approach);
        else if (V(w) > 0.625)
            $bound_step(logic);
        else if (V(w) > 0.375)
            $bound_step(coarse);
        else if (V(w) > 0.125)
            $bound_step(sequence);
    end
endmodule
