# Solver settings of the whole-modulator testbenches

The whole-modulator testbenches (dc, sine, overload and solver) and the quantizer testbenches (timing, decision, stf2 and power) run with trapezoidal integration, a maximum step of 80 ns (whole modulator) or 40 ns (quantizer), trtol 2, the KLU matrix solver and the step guard of `benches/step_guard.inc`. The comparators carry no device that serves the solver. The noise testbench keeps Sparse 1.3, because KLU breaks `.noise`.

## The step guard

A StrongARM regenerates with a time constant of some 0.2 ns at tt. ngspice lets its step grow by about two a step after an edge, so by the time a comparator clock comes out of its RC delay inside the quantizer the step can be many nanoseconds long, and a latch that regenerates under such a step comes out wrong. A logic edge taken inside one long step also leaves trapezoidal integration ringing from step to step on the nodes behind it. Truncation-error control does not catch either, because the nodes hold a few femtofarads.

The guard bounds the step only where it must. Controlled sources read the quantizer's nodes without loading them and form a window level. A Verilog-A device (`benches/step_bound.va`, compiled by OpenVAF in `make` and loaded through the configuration's `[spice] osdi`) calls `$bound_step` with the bound of that level. It draws no current, sets no breakpoint and is no XSPICE device, so ngspice neither cuts the integration order nor lowers trtol.

| level | opens | bound |
|---|---|---|
| sequence | CLK rise, until every flash comparator has decided | 10 ns |
| coarse | a phase's inverter output (DBELD, DBCK1, DBV1EN, DBCK2) below 90% of VDD | 5 ns |
| logic edge | DBELD or DBV1EN below 55% of VDD, some 3 ns before ELD or V1EN | 1 ns |
| comparator clock | DBCK1 or DBCK2 below 55% of VDD, some 3 ns before CK1 or CK2, while the latches integrate | 0.5 ns |
| regeneration | inside a comparator-clock window, while a latch's outputs stand together above 15% of VDD and have not parted by 60% | 0.2 ns |

A StrongARM of the quantizer (PMOS input pair, outputs reset low) integrates first: its tail charges both outputs together, and only once they pass the threshold of its cross-coupled NMOS pair does it regenerate, with a time constant of about 0.2 ns at tt and ff_hot and 1.5 ns at ss_cold (read from the separation's growth in the decision testbench). Trapezoidal integration turns that growing mode into one that changes sign each step once the step passes about twice the time constant, so the regeneration needs the 0.2 ns bound; while the outputs only rise together there is no growing mode, and 0.5 ns holds (see "Decisions against a 50 ps step"). In the decision testbench at ss_cold comp_sa integrates for about 8 ns and regenerates for about 9 ns; at tt about 1.5 and 1.5 ns.

A window shuts about 1.5 ns after its phase has settled (ELD high; V1EN high with the neutral gate V1ENB low) or after every comparator on it holds a latch separation of 60% of VDD. A comparator that never decides keeps its window open. Because the windows follow the circuit's own phases, they hold at every corner, for every input and with mismatch. Outside the windows, from the flash decisions to the next CLK rise, the loop filter only integrates, and truncation-error control sets the step up to the testbench's bound (80 ns for the whole modulator). Between the phases and the CLK fall the step stays at that bound: at 40 ns that part took about 90 of the 410 accepted time points of a clock at tt. The sequence window is what allows a long bound: without it a long step can pass over the whole fall of an inverter output, so the coarse window never opens and the fine one opens late.

A bound takes effect from the step after the one that raised the level. Every whole-modulator testbench therefore saves the window level and the four phases, and its post script reads the level at the last time point before each rising edge of ELD, V1EN (at least the logic level), CK1 and CK2 (at least the comparator-clock level). It prints the count as `late_windows`, and a run with any late window is void, as is a run with a latched bit changed inside its DAC window (`code_flips`).

Three known-answer decks in `tests/cases/` hold the guard: a window opened by DBCK1 and shut by the decisions (steps of at most 5 ns in the coarse part, 0.5 ns while the latch outputs stay low, 0.2 ns once they stand at half the supply, and the bound after it), one whose comparator never decides (the window stays open), and the sequence window (steps of at most 10 ns from the CLK rise to the flash decisions, 40 ns after them).

## Comparison with a fine step

The `solver` testbench runs 30 DAC windows of the dc testbench twice, first at the production settings and then with the same guard at a 1 ns maximum step and trtol 1, and compares the codes window by window (`make solver`). The fine run keeps the guard's windows, so it checks the steps between the decisions, and the decision testbench checks the decisions themselves. A setting is accepted when no latched bit changes inside its window and no window is late in either run, the running sum of the code differences stays within 2 cu, and every decision of the decision testbench agrees with its 50 ps reference at the three sign-off corners.

The production settings (0.5 ns over the comparator clocks, 0.2 ns over the regenerating latches, trtol 2, commit 104dd70) ran at all nine points. Their production halves are the production half of the solver deck alone, run by `signoff sim` on commit 104dd70, and each was compared with a fine half by the testbench's own comparison (`benches/solver_post.py`). The fine halves used the guard of the settings before, which held 0.2 ns over the whole of each comparator window, with a 1 ns maximum step and trtol 1: at +0.7 of half FS and at ff_hot and -0.7 they are the fine halves of `signoff sim benches/design.toml solver --samples 0` on commit 07f2be9, and at the other five points the fine half of the same deck alone on commit 6558550. All are schematic with the extracted array and comp_pre, no mismatch.

| corner | input | codes that differ | largest running difference | flips, production / fine | late windows, production / fine | time points, production / fine |
|---|---|---|---|---|---|---|
| tt | -0.7 | 2 | 2 cu | 0 / 0 | 0 / 0 | 16 941 / 147 177 |
| tt | 0.0 | 0 | 0 cu | 0 / 0 | 0 / 0 | 16 493 / 146 664 |
| tt | +0.7 | 6 | 2 cu | 0 / 0 | 0 / 0 | 17 132 / 166 357 |
| ss_cold | -0.7 | 10 | 2 cu | 0 / 0 | 0 / 0 | 20 370 / 150 615 |
| ss_cold | 0.0 | 0 | 0 cu | 0 / 0 | 0 / 0 | 19 757 / 150 052 |
| ss_cold | +0.7 | 0 | 0 cu | 0 / 0 | 0 / 0 | 20 381 / 175 682 |
| ff_hot | -0.7 | 6 | 2 cu | 0 / 0 | 0 / 0 | 16 723 / 164 151 |
| ff_hot | 0.0 | 0 | 0 cu | 0 / 0 | 0 / 0 | 16 433 / 145 638 |
| ff_hot | +0.7 | 4 | 2 cu | 0 / 0 | 0 / 0 | 16 596 / 164 475 |

The fine run at tt and +0.7 gives the 30 codes of the former guard's 1 ns run (+1 +5 +7 +11 +11 +13 +13 +15 +13 +11 +11 +11 +9 +11 +11 +9 +11 +11 +9 +11 +11 +11 +9 +11 +11 +11 +9 +11 +11 +11). Each difference is a code 2 cu off, returned by one of the opposite sign within two windows, so the running sum never departs from the fine run by more than 2 cu. The production halves took 376 to 434 s with seven other simulations on the eight cores and 515 to 658 s with ten, and the fine halves 2490 to 2650 s (five of them together, with three to six other runs) and 4540 to 4780 s (beside a `.ci/run`), so the times compare only roughly.

With the maximum step outside the windows raised from 40 to 80 ns (commit d29ed7d, the production setting), the production halves were run again at the nine points (`signoff sim` of the production half alone, nine runs on the eight cores, 505 to 607 s each) and compared with the same fine halves: the codes differ in 2, 0 and 0 windows at tt (-0.7, 0, +0.7), 12, 0 and 10 at ss_cold and 4, 4 and 4 at ff_hot, the running difference stays within 2 cu at every point, and no run has a flip or a late window. A clock takes 440 to 459 time points at tt, 546 to 561 at ss_cold and 438 to 448 at ff_hot, 6 to 9% fewer than at 40 ns. The table above is the 40 ns run.

With a decision bound of 0.2 ns over the whole of each comparator window (commit 07f2be9, trtol 2) the same comparison had run at +0.7 at the three corners and at ff_hot and -0.7: within 2 cu with 4, 10, 6 and 4 codes differing, no flip and no late window, with 19 450, 25 195, 18 205 and 18 183 time points in the production half.

Before the decision bound was lowered to 0.2 ns, the comparison ran at tt, ss_cold and ff_hot and at -0.7, 0 and +0.7 of half FS (schematic with the extracted array and comp_pre, no mismatch). The fine halves come from `signoff sim benches/design.toml solver --corner tt,ss_cold,ff_hot --samples 0 --at dc_input=-0.7,0,0.7` on the sources of commit a3935e5 with trtol 4 and the 0.5 ns decision bound in the guard, whose production halves are the trtol 4 column. The trtol 2 and trtol 1 columns are the production half of the same deck alone, with `option trtol=2` or `option trtol=1`, run by `signoff sim` on the same sources and compared with the same fine halves by the testbench's own comparison (`benches/solver_post.py`). Each cell gives the codes that differ and the largest running difference of the code sums. No run, production or fine, had a latched bit changed inside its window or a late window.

| corner | input | trtol 4 | trtol 2 | trtol 1 | time points of the production half, trtol 4 / 2 / 1 | fine half |
|---|---|---|---|---|---|---|
| tt | -0.7 | 4, 2 cu | 2, 2 cu | 0, 0 cu | 13 097 / 16 441 / 21 064 | 158 021 |
| tt | 0.0 | 9, 2 cu | 4, 2 cu | 0, 0 cu | 12 999 / 15 709 / 20 555 | 157 335 |
| tt | +0.7 | 2, 2 cu | 6, 2 cu | 0, 0 cu | 13 334 / 16 634 / 21 036 | 158 056 |
| ss_cold | -0.7 | 0, 0 cu | 4, 2 cu | 4, 2 cu | 16 285 / 19 052 / 23 572 | 161 369 |
| ss_cold | 0.0 | 0, 0 cu | 0, 0 cu | 0, 0 cu | 15 911 / 18 523 / 22 530 | 160 340 |
| ss_cold | +0.7 | 4, 2 cu | 12, 2 cu | 8, 2 cu | 16 242 / 19 030 / 23 413 | 161 198 |
| ff_hot | -0.7 | 17, 4 cu | 6, 2 cu | 0, 0 cu | 12 723 / 16 470 / 20 620 | 157 758 |
| ff_hot | 0.0 | 10, 2 cu | 4, 2 cu | 0, 0 cu | 12 653 / 16 103 / 20 110 | 157 001 |
| ff_hot | +0.7 | 9, 4 cu | 0, 0 cu | 4, 2 cu | 12 619 / 16 385 / 20 744 | 158 075 |

The 1 ns reference at tt and +0.7 reads +1 +5 +7 +11 +11 +13 +13 +15 +13 +11 +11 +11 +9 +11 +11 +9 +11 +11 +9 +11 +11 +11 +9 +11 +11 +11 +9 +11 +11 +11, the 30 codes of the former guard's 1 ns run. Every difference at trtol 2 exchanges the codes of two adjacent windows, 2 cu apart, so the running sum never departs from the reference by more than 2 cu. The loop is chaotic near the flash thresholds: a difference of a few microvolts in one residue moves one decision by a clock, and the fine run has the same sensitivity, which is why trtol 1 also exchanges codes at ss_cold. The runs shared the eight cores with 12 to 29 other simulations, so their times compare only roughly: a production half took 560 to 660 s at trtol 4, and a fine half 5850 to 6190 s.

## Decisions against a 50 ps step

The `decision` testbench repeats one comp_pre and one comp_sa decision at +-10 uV, +-100 uV and +-1 mV, first at the production settings and then at a 50 ps bound with trtol 1 and Sparse 1.3, and compares the signs (extracted comp_pre, schematic comp_sa). The 50 ps halves come from `signoff sim benches/design.toml decision --corner tt,ss_cold,ff_hot --samples 0` on commit 5de02a2. The guard's bounds do not reach them, because every bound lies above 50 ps. The production halves at the other settings are the same deck without its reference half, run by `signoff sim` on the same sources with the guard's decision bound and trtol changed. Each cell gives the decisions, of twelve, whose sign differs from the 50 ps half, and the production half's time points.

| decision bound, trtol | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.5 ns, 2 | 6 (2279) | 0 (3143) | 3 (2276) |
| 0.5 ns, 1 | 4 (2841) | 0 (3649) | 1 (2845) |
| 0.2 ns, 2 | 0 (3032) | 0 (5004) | 0 (2708) |
| 0.5 ns integrating, 0.2 ns regenerating, 2 (production, commit 104dd70) | 0 (2511) | 0 (3878) | 0 (2362) |
| 0.2 ns, 1 | 0 (3493) | 0 (5450) | 0 (3245) |
| 0.1 ns, 2 | 0 (4352) | 0 (8222) | 0 (3623) |

At 0.5 ns every wrong decision is comp_sa's, and at tt and trtol 2 it takes the sign of the previous cycle's input at every input level, 1 mV included. The latch regenerates with a time constant of a few tenths of a nanosecond at tt and ff_hot, and once the step exceeds about twice that time constant, trapezoidal integration turns the growing mode into one that changes sign each step. The XSPICE guard with breakpoints every 0.5 ns did not show it, because after each breakpoint ngspice started again at a tenth of the spacing with the order cut to one, so its steps inside a decision averaged about 0.12 ns. At ss_cold the latch is slower and 0.5 ns holds. In every run comp_pre decides +1 at every negative input at tt and ff_hot, and at ss_cold at -10 uV and -100 uV, as at 50 ps alike, because the drawn comp_pre has an input offset near 1 mV (see the design notes, "Drawn comp_pre decided high at -1 mV"); at ss_cold it decides -1 mV right. The slowest decision, comp_pre's, takes 17.3 ns at tt, 42.3 ns at ss_cold and 10.7 ns at ff_hot at the production settings, and 17.4, 41.9 and 10.7 ns at 50 ps.

The production settings step a comparator window at 0.5 ns until a latch's outputs have risen together past 15% of VDD and at 0.2 ns from then until it has decided, so the sign-changing mode of the longer step never meets a growing latch, and the integration before it, which has no growing mode, takes the longer step. In the decision testbench this decides every sign as the 50 ps reference does at the three corners, with 17%, 23% and 13% fewer time points than 0.2 ns over the whole window.

## Choice of trtol

Without XSPICE devices ngspice keeps its default trtol of 7, which moved codes already in twelve clocks at tt (see `doc/attempts/speed.md`). trtol 4 ran 4 cu away from the reference at ff_hot and -0.7 and +0.7 of half FS, in the first windows after the reset release. trtol 2 holds at every point of the comparison. trtol 3, tried with the present guard, kept four points of the comparison within 2 cu at about 430 time points a clock, but in the decision testbench at the crossed corner fs_hot it decided comp_sa -1 at +10 uV and +1 at -1 mV, the sign of the previous cycle, where trtol 2 and the 50 ps reference decide right, so it is not adopted. With the 0.5 ns decision bound it took about 480 time points a clock at tt and ff_hot and 560 at ss_cold, and trtol 1 about 620 and 690. With 0.2 ns over the whole of each comparator window a clock at trtol 2 took about 570 time points at tt, 740 at ss_cold and 535 at ff_hot, and with 0.2 ns only over the regenerating latches (production) it takes 485 to 505 at tt, 580 to 600 at ss_cold and 485 to 490 at ff_hot (34 clocks of the solver testbench on commit 104dd70), against about 800 at tt with the former XSPICE guard.

Device bypass, which reuses a transistor's last evaluation while it moves by less than the Newton tolerances, cut a dc run by about 12% with the same time points, but it is not used. At ss_cold and +0.7 of half FS its codes departed 4 cu from the 1 ns run (windows 5, 9, 10, 11 and 14 of 30), where the production settings differ in window 29 alone, and in the decision testbench at ff_hot its comp_sa took one sign against the 50 ps reference (commit d32bdcc, attempt 20 in `doc/attempts/speed.md`).

## Earlier settings

Until the bound-step device, the guard set its bound with breakpoints: an XSPICE oscillator, whose frequency the window level set, toggled a bridge onto a 1 MOhm resistor, and every toggle was a breakpoint after which ngspice cut the step to a tenth of the spacing and the order to one. About 60% of the 814 time points of a clock fell inside the windows, and the XSPICE devices lowered trtol from 7 to 1 for the whole circuit. With that guard, a 40 ns bound and KLU, a clock took about 800 time points, and the 30-window comparison at tt and 0.7 of half FS gave the codes of the 1 ns run (+1 +5 +7 +11 +11 +13 +13 +15 +13 +11 +11 +11 +9 +11 +11 +9 +11 +11 +9 +11 +11 +11 +9 +11 +11 +11 +9 +11 +11 +11; `signoff sim benches/design.toml solver --corner tt,ff_hot --samples 0 --at dc_input=0.7` on commit 7653264, extracted array and comp_pre). Before it, breakpoint windows at fixed delays after the CLK rise followed the comparator clocks of the three sign-off corners only. They left the V1EN edge to a 10 ns step, and in the dc run at tt and 0.0 of half FS the ringing after that edge set three flash code latches inside their DAC window (see the design notes, "Flash code latches changed state while holding").

| setting | result | why it was dropped |
|---|---|---|
| XSPICE oscillator guard with breakpoints, trtol 1 (forced by XSPICE) | right codes, about 800 time points a clock | two thirds of the time points went into the breakpoints |
| fixed breakpoint windows over the two decisions, 10 ns bound elsewhere | right codes at the sign-off corners in 30 windows, but 3 bits changed inside a window at tt and 0.0, and no decision found at two crossed corners | the V1EN edge and the clocks of other corners lie outside the windows |
| 40 ns maximum step with the guard but no sequence window | codes unrelated to the input in fourteen clocks at tt and 0.7 | steps of 25 ns passed over the fall of DBCK1, so the fine window opened late |
| 50 ns maximum step with the fixed windows | codes unrelated to the input (negative codes for +0.7 of half FS) at tt and ff_hot | the 10 ns bound is needed outside the windows |
| gear, 10 ns maximum step, no windows | V1 missed its decisions at tt; the codes settled near +6.5 against +10.5 | decisions froze without the windows |
| KLU matrix solver with the fixed windows | 29 of 30 codes differ from the 1 ns run at tt and 6 bits changed inside their windows | dropped with the fixed windows; KLU with the guard is the production setting |
| a gated 2.4 GHz sine on 1 pF in place of the oscillator, to hold the step by truncation error | no shorter steps inside the window | at 10 ns steps the sine aliases, and the truncation estimate never sees it |
