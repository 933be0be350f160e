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
| 12 | as 10 with the oscillator and bridge replaced by a Verilog-A `$bound_step` device (10, 5, 1 and 0.5 ns for the sequence, coarse, logic-edge and decision levels), trtol 4 | 385 at tt, 475 at ss_cold, 372 at ff_hot (34 clocks of the solver testbench) | 10 s a clock at tt with one other run on the machine (16 clocks in 162 s) | the same as the 1 ns run in twelve windows at tt and 0.7; at ff_hot and 0.7 the second and fourth windows read +9 and +13 against +7 and +11, so the running difference reaches 4 cu |
| 13 | as 12 with trtol 7 (the default without XSPICE) | about 340 | 141 s for 16 clocks beside attempt 12 | at tt and 0.7 the third window reads +9 against +7 of the 1 ns run, and the running difference reaches 4 cu in twelve windows |
| 14 | as 12 with trtol 2 | 460 to 490 at tt and ff_hot, 545 to 560 at ss_cold | about a quarter more than attempt 12 in the same load | within 2 cu of the 1 ns run in 30 windows at the three corners and three inputs, but comp_sa decided against the 50 ps reference of the decision testbench in six of six cycles at tt and three at ff_hot, because 0.5 ns steps are too long for its regeneration |
| 15 | as 12 with trtol 1 | 590 to 620 at tt and ff_hot, 660 to 690 at ss_cold | about 20% more than attempt 14 in the same load | within 2 cu of the 1 ns run at every point, and comp_sa still decided against the 50 ps reference in four cycles at tt and one at ff_hot |
| 16 | as 14 with the decision bound at 0.2 ns | about 570 at tt, 740 at ss_cold and 535 at ff_hot (34 clocks of the solver testbench) | 20 s a clock at tt in the dc runs of the fresh-clone sign-off on commit 54fe741 (35 minutes for 103 clocks, twelve runs sharing the eight cores), 45 minutes at ss_cold | every decision of the decision testbench agrees with the 50 ps reference at tt, ss_cold and ff_hot; within 2 cu of the 1 ns run in 30 windows at +0.7 of half FS at the three corners and at -0.7 at ff_hot, with no bit changed inside its window and no late window |
| 17 | as 16 with 0.5 ns over each comparator clock while the latches integrate and 0.2 ns only while a latch regenerates (commit 104dd70) | 485 to 505 at tt, 580 to 600 at ss_cold, 485 to 490 at ff_hot (34 clocks of the solver testbench) | 11.2 s a clock at tt, 12.8 s at ss_cold and 11.1 s at ff_hot with seven other runs on the eight cores (34 clocks in 379, 434 and 376 s) | every decision of the decision testbench agrees with the 50 ps reference at tt, ss_cold and ff_hot; within 2 cu of the fine run in 30 windows at the three corners and three inputs, with no bit changed inside its window and no late window |
| 18 | as 17 with trtol 3 | about 430 at tt and ff_hot (four points of the solver testbench) | 398 to 467 s for 34 clocks with five to nine other runs | within 2 cu of the fine run at the four points run, but in the decision testbench at the crossed corner fs_hot comp_sa decided -1 at +10 uV and +1 at -1 mV, the sign of the previous cycle; not adopted |
| 19 | as 17 with the maximum step outside the windows at 80 ns in place of 40 ns (production, commit d29ed7d) | 440 to 459 at tt, 546 to 561 at ss_cold, 438 to 448 at ff_hot (34 clocks of the solver testbench) | 505 to 607 s for 34 clocks, nine runs on the eight cores | within 2 cu of the fine run at the three corners and three inputs, no bit changed inside its window, no late window; the decisions are those of attempt 17, because the windows set the step there |
| 20 | as 19 with device bypass in the whole-modulator testbenches (commit d32bdcc) | the same as attempt 19 within 0.2% (103 clocks of the dc testbench at five points) | about 12% less than attempt 19 (20 to 23.5 minutes a dc run with seven to fifteen other runs, against 22.8 to 27 minutes with seven) | 5 of 30 codes against the 1 ns run at ss_cold and +0.7 of half FS, running difference 4 cu, where attempt 19 differs in one window; comp_sa decided one sign against the 50 ps reference at ff_hot; not adopted |

Alone on the same machine, the fourteen clocks of attempt 5 at tt and 0.0 took 643 s (46 s a clock, 18 327 time points and 53 401 iterations). ngspice's own account of a six-clock run puts 56% of the time into loading the devices (4471 circuit equations), 24% into factoring the matrix and 9% into solving it.

The fourteen-clock runs of attempts 5 and 6 were made on a machine that ran the same testbench at the settings of attempt 1 about half as fast as the machine of attempts 1 to 4 (815 s with six other runs, against 370 to 430 s with seven), so their times a clock compare only with each other. Attempt 10 is the production setting. Attempt 11 would save another quarter of the run time, but trtol at 7 moved one code of nine in attempt 9, so it is not adopted. Attempt 5 was, until the sequence window let the bound rise to 40 ns, and attempt 1 was, until three flash latches changed state in the dc run at tt and 0.0 (see "Solver settings of the whole-modulator testbenches"). Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, so the guard also tightens truncation-error control; attempt 6 restores it and saves about 10% of the run time, but the comparisons with the fine step were made with trtol at 1, so the production setting keeps it. In attempt 1, about 900 of the time points a clock fall inside the two windows, because ngspice cuts the step to a tenth of the corner spacing after every breakpoint and then doubles it.

The earlier design, whose StrongARMs were slowed with 76 fF latch loads, ran at 6.3 s a clock with the 10 ns bound and no windows, but 18 of its latched bits changed inside their DAC windows in 30 clocks, so its runs are void.

The target is missed. With attempt 10, the fresh-clone `signoff run` on commit 7653264 took 83 minutes in all, with four to six design-time simulations sharing the machine, and its longest runs (dc at ss_cold) 68 to 69 minutes. The sine run of 259 clocks at tt took 116 minutes in the same load, so the sine testbench runs outside the sign-off and the function rows are listed in `signoff/pending`.

Attempts 12 to 16 replace the breakpoints by a bound from a Verilog-A device. Attempt 14 would have cut a clock to about 480 time points at tt, but its 0.5 ns steps are too long for comp_sa's regeneration at tt and ff_hot, which the oscillator guard's breakpoints had hidden (see "Flash decisions at 0.5 ns steps took the previous sign" in the design notes). Attempt 16 steps the decisions at 0.2 ns and takes about 570 time points a clock at tt and 740 at ss_cold. In the fresh-clone `.ci/run` on commit 54fe741, with four design-time simulations sharing the eight cores, the dc runs took 35 minutes at tt and ff_hot and 45 minutes at ss_cold, against 53 to 69 minutes with attempt 10, and the whole `.ci/run` took 103 minutes (428 processor-minutes), of which the sign-off of the core took 2.4 minutes and that of the modulator 97.5. The sine run of 222 windows would take about an hour of one core at tt and 75 minutes at ss_cold, and the sign-off starts it after the dc runs, so it is not yet in the sign-off. Most of the remaining time points at ss_cold lie in the 0.2 ns decision windows, which the slow comparators there keep open for some 40 ns, although 0.5 ns decides right at that corner.

Attempts 17 to 19 follow the latch itself. Attempt 17 holds 0.2 ns only while a latch regenerates, which takes about 13% of the time points off a clock at tt and 20% at ss_cold, and attempt 19 (the production setting) lets the step outside the windows grow to 80 ns, which takes another 6 to 9%. Attempt 18 is not adopted: trtol 3 took the previous sign at fs_hot. In the fresh-clone `.ci/run` on commit d29ed7d, alone on the machine, the dc runs took 25 minutes at tt and ff_hot and 29 at ss_cold, the sine runs 51 minutes at tt and ff_hot and 59 at ss_cold, and the whole `.ci/run` 121.7 minutes (576 processor-minutes): 6 minutes to build, test and sign off the core, 98.3 for the modulator's rows and 17.3 for its planted faults. The sine runs start 39 minutes in, because the sign-off starts runs in the order of the rows and the function rows come after dc_code and sndr, and the DAC fault's 27 model runs ran on two workers. The project's CI ran commit 5a1e33a, the same circuits and settings, in 98.4 minutes (77.7 for the rows, 16.1 for the faults), with all three sine runs inside 55 minutes, so function_corners is met; the sine's time-out is 70 minutes, which stops a hung run and leaves room for a slower machine.

The stf2 testbench that holds the C_V1 step against the flash's own thresholds costs more than the one it replaced, which read no comparator decision and ran six clocks in about a processor-minute. It runs the quantizer and the flash at about 450 time points a clock, as the whole modulator does, and its two runs each take an operating point, the reset clock and then one decision a clock until the threshold is pinned within 0.4 mV. Its first form spent its first two or three clocks calibrating the charge and took 18 to 22 deciding clocks (4.8 to 7.2 processor-minutes a run, in the interrupted sign-off of commit 5ba68e7); aiming the first clock at the tap from the residues that this circuit shows, and seeking an unseen side by doubling steps, takes 14 to 19. In the fresh-clone `.ci/run` on commit 8967c26, alone on the machine, its 30 runs took 162 processor-minutes, 4.6 to 6.5 minutes each, and filled the first 21.5 minutes of the eight cores. The dc runs took 23 to 25 minutes at tt and ff_hot and 27 to 28 at ss_cold, the sine runs 48 minutes at tt and ff_hot and 54 at ss_cold, the sine runs started 51 minutes in, and the whole `.ci/run` took 129.4 minutes (about 654 processor-minutes): 6 minutes to build, test and sign off the core, 105.0 for the modulator's rows and 18.4 for its planted faults.

Attempt 20 is not adopted. Device bypass reuses a transistor's last evaluation while its voltages and current move by less than the Newton tolerances, and that is enough to move a comparator decision at a few hundred microvolts. In the quantizer testbenches it also doubled the time points at ss_cold (the production half of the decision testbench took 7982 against 4032). The solver run at ss_cold and +0.7 (`signoff sim benches/design.toml solver --corner ss_cold --samples 0 --at dc_input=0.7` on commit d32bdcc) read codes +11 +15 +15 +13 +9 in windows 5, 9, 10, 11 and 14 where the 1 ns run read +13 +13 +13 +11 +11, while the dc run of the sign-off on commit 8967c26, without bypass, differs from that 1 ns run only in window 29.

Two workers a core did not help either. The fresh-clone `.ci/run` on commit d32bdcc, with `signoff run -j 16`, bypass and two design simulations (the solver and decision runs above) on the machine, took 136 minutes. The sign-off gives each planted fault an equal share of its workers, so the DAC fault had five and took 8.3 minutes, but with twice as many runs as cores every run took more than twice its own time. The stf2 runs took 11 to 17 minutes, the dc runs 51 to 57, and the sine runs started 51 to 54 minutes in, no earlier than with one worker a core, and took 68 to 75. The production setting therefore stays at attempt 19 with one worker a core.

The model's threshold deck now stops each of its eleven runs about 10 ns after all nine latches have parted, in place of running every one to 80 ns under a guard of some nine time points a nanosecond. At tt it took 17.1 s against 29.8 s, and in 16 model runs at tt, ss_cold and ff_hot with mismatch samples 1 and 2 every block parameter is the same as in the sign-off run of commit 8967c26.

