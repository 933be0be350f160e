# Time per whole-modulator clock

The target is 3 s per clock at tt, with the longest run under 20 minutes and the whole CI under 60 minutes on eight cores. Each attempt below was measured on 30 or 9 clocks of the dc testbench at tt, with other simulations sharing the machine, and its codes were compared with a run at a 1 ns step bound.

| attempt | settings | time points a clock | time a clock | codes |
|---|---|---|---|---|
| 1 | trapezoidal, 10 ns bound, breakpoint windows over both decisions | about 1370 | 15 s (three other runs), 27 s (seven other runs) | match the 1 ns run within adjacent-window exchanges |
| 2 | as 1 with a 50 ns bound | about 1090 | 12 s | wrong (negative codes for +0.7 of half FS) |
| 3 | gear, 10 ns bound, no windows | about 555 | 5.7 s | wrong (V1 missed decisions, codes near +6.5 against +10.5) |
| 4 | as 1 with the KLU matrix solver | about 1400 | 17 s (seven other runs) | wrong (29 of 30 codes differ, 6 bits changed inside their windows) |
| 5 | trapezoidal, 10 ns bound, step guard over each decision and phase edge | about 1230 | 62 s with six other runs sharing the eight cores (14 clocks in 867 s, against 815 s for attempt 1 in the same load) | the same as the 1 ns run in 14 clocks at tt and 0.0, no bit changed inside its window |
| 6 | as 5 with trtol restored to 7 (`set xtrtol=7`) | about 1100 | 10% less than attempt 5 in the same load (1115 s against 1234 s for 14 clocks, fifteen other runs), 17% fewer iterations | the same as attempt 5 |
| 7 | as 5 with fine steps every 0.5 ns for the comparator clocks and a 40 ns bound, no sequence window | about 730 (trtol 1), about 470 (trtol 7) | 534 s for 14 clocks with trtol at 1, 303 s with trtol at 7 (seven other runs) | with trtol at 1 the same as the 1 ns run in nine windows at tt and 0.7; with trtol at 7 unrelated to the input, because steps of 25 ns passed over the inverter falls that open the windows |
| 8 | as 7 with the sequence window (production) | about 775 | 581 s for 14 clocks (seven other runs), against 732 s for attempt 5 in the same load | the same as the 1 ns run in nine windows at tt and 0.7 |
| 9 | as 8 with trtol restored to 7 | about 610 | 354 s for 14 clocks (five other runs) | one of nine codes differs from the 1 ns run at tt and 0.7 |
| 10 | as 8 with the sequence breakpoints every 20 ns and the KLU matrix solver (production) | about 795 | 342 s for 14 clocks, against 528 s with Sparse 1.3 in the same load (eight other runs) | the same as the 1 ns run in nine windows at tt and 0.7 |
| 11 | as 10 with trtol restored to 7 | about 620 | 244 s for 14 clocks in the same load | the same as attempt 10 |

Alone on the same machine, the fourteen clocks of attempt 5 at tt and 0.0 took 643 s (46 s a clock, 18 327 time points and 53 401 iterations). ngspice's own account of a six-clock run puts 56% of the time into loading the devices (4471 circuit equations), 24% into factoring the matrix and 9% into solving it.

The fourteen-clock runs of attempts 5 and 6 were made on a machine that ran the same testbench at the settings of attempt 1 about half as fast as the machine of attempts 1 to 4 (815 s with six other runs, against 370 to 430 s with seven), so their times a clock compare only with each other. Attempt 10 is the production setting. Attempt 11 would save another quarter of the run time, but trtol at 7 moved one code of nine in attempt 9, so it is not adopted. Attempt 5 was, until the sequence window let the bound rise to 40 ns, and attempt 1 was, until three flash latches changed state in the dc run at tt and 0.0 (see "Solver settings of the whole-modulator testbenches"). Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, so the guard also tightens truncation-error control; attempt 6 restores it and saves about 10% of the run time, but the comparisons with the fine step were made with trtol at 1, so the production setting keeps it. In attempt 1, about 900 of the time points a clock fall inside the two windows, because ngspice cuts the step to a tenth of the corner spacing after every breakpoint and then doubles it.

The earlier design, whose StrongARMs were slowed with 76 fF latch loads, ran at 6.3 s a clock with the 10 ns bound and no windows, but 18 of its latched bits changed inside their DAC windows in 30 clocks, so its runs are void.

The target is missed. With attempt 10, the fresh-clone `signoff run` on commit 7653264 took 83 minutes in all, with four to six design-time simulations sharing the machine, and its longest runs (dc at ss_cold) 68 to 69 minutes. The sine run of 259 clocks at tt took 116 minutes in the same load, so the sine testbench runs outside the sign-off and the function rows are listed in `signoff/pending`.
