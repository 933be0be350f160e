# Solver settings of the whole-modulator testbenches

The whole-modulator testbenches (dc, sine, overload and solver) run with trapezoidal integration, a 10 ns maximum step and breakpoint windows over the comparator decisions. The windows come from `benches/decision_steps.inc`, which `scripts/decision_steps.py` writes. A PWL source that drives only a 1 MOhm resistor repeats every clock and places a corner every 0.25 to 0.4 ns over two windows after the CLK rise, one over the 1.5-bit decisions and one over the flash. Every corner is a breakpoint, so the step stays short while a StrongARM regenerates and long elsewhere. The window positions follow the comparator clocks of each sign-off corner, which the corner's supply selects. The comparators carry no device that serves the solver.

## Comparison with a fine step

The `solver` testbench runs 30 DAC windows of the dc testbench at 0.7 of half FS twice, first at the production settings and then at a 1 ns maximum step with the same windows, and compares the codes window by window (`make solver`). Each run also counts the latched bits that change inside their DAC window.

| corner | windows | codes that differ | largest running difference | flips, production | flips, 1 ns | run time, production | run time, 1 ns |
|---|---|---|---|---|---|---|---|
| tt | 30 | 4 | 2 cu | 0 | 0 | 883 s | 3326 s |
| ff_hot | 30 | 13 | 4 cu | 0 | 0 | 891 s | 3245 s |
| ss_cold | 30 | 0 | 0 cu | 0 | 0 | 931 s | 3858 s |

Every difference is a pair of adjacent windows whose codes are exchanged (+9 and +11 against +11 and +9), so the running sum of the codes never departs from the fine run by more than 2 cu at tt and 4 cu at ff_hot, and the mean code of the 30 windows agrees within 0.07 cu (0.2% FS). The loop is chaotic near the flash thresholds, so a difference of a few microvolts in one residue moves one decision by a clock, and the fine run has the same sensitivity. Neither run carries a bit that changed inside its window.

The tt and ff_hot runs simulated comp_pre from its schematic and the residue array from its extracted layout, with the final comparator and quantizer timing schematics. The ss_cold run simulated an intermediate drawing of comp_pre whose clock wiring kicked the preamplifier outputs at the comparator clock, so that V1 never fired and the loop stayed at +7. Both settings agree on that failure code by code. The comparator has been redrawn since (see the design notes), and the sign-off simulates the redrawn layout. Run times are with five to seven other simulations sharing the eight cores.

The same testbench on the earlier design, whose StrongARMs were slowed with 76 fF latch loads, found 18 latched bits that changed inside their windows at the production settings and 10 of 30 codes that differed from the 1 ns run at tt. The fine run had no such change.

## Settings that were tried and dropped

| setting | result at 30 windows | why it was dropped |
|---|---|---|
| 50 ns maximum step with the windows | codes unrelated to the input (negative codes for +0.7 of half FS) at tt and ff_hot | the 10 ns bound is needed outside the windows |
| gear, 10 ns maximum step, no windows | V1 missed its decisions at tt; the codes settled near +6.5 against +10.5 | decisions froze without the windows |
| KLU matrix solver with the windows | 29 of 30 codes differ from the 1 ns run at tt and 6 bits changed inside their windows | wrong codes |

## Limits of the windows

The windows follow the comparator clocks at tt, ss_cold and ff_hot only. The clock delays are RC delays of res_high_po, which move with the resistor corner, so at crossed corners the clocks can fall outside the windows. The timing testbench found flash decisions outside the windows at ff_hot_rc_high and fs_hot. Those runs are listed in the crossed-corner table and in `signoff/pending`.
