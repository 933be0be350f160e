# Solver settings of the whole-modulator testbenches

The whole-modulator testbenches (dc, sine, overload and solver) and the quantizer testbenches (timing, decision and stf2) run with trapezoidal integration, a 40 ns maximum step, the step guard of `benches/step_guard.inc` and the KLU matrix solver. The comparators carry no device that serves the solver. The noise testbench keeps Sparse 1.3, because KLU breaks `.noise`.

## The step guard

A StrongARM regenerates with a time constant of some 0.2 ns at tt. ngspice lets its step grow by about two a step after an edge, so by the time a comparator clock comes out of its RC delay inside the quantizer the step can be many nanoseconds long, and a latch that regenerates under such a step comes out wrong. A logic edge taken inside one long step also leaves trapezoidal integration ringing from step to step on the nodes behind it. Truncation-error control does not catch either, because the nodes hold a few femtofarads.

The guard sets breakpoints only where they are needed. Controlled sources read the quantizer's nodes without loading them. From the CLK rise until every flash comparator has decided, a sequence window sets a breakpoint every 20 ns, which keeps each step below about 10 ns while the phases run. Each phase of quant_timing (ELD, CK1, V1EN, CK2) is made by an RC delay into a long-channel inverter, whose output (DBELD, DBCK1, DBV1EN, DBCK2) falls over some 10 ns before its phase rises. When that output falls below 90% of VDD, a coarse window opens (breakpoints every 5 ns). Below 55%, some 3 ns before the phase, the window turns fine, with a breakpoint every 0.5 ns for the comparator clocks CK1 and CK2 and every 1 ns for the logic edges ELD and V1EN. The breakpoints come from an XSPICE oscillator whose frequency the window sets, through a bridge onto a 1 MOhm resistor, and after every breakpoint ngspice cuts the step to a tenth of the spacing. A window shuts about 1.5 ns after its phase has settled (ELD high; V1EN high with the neutral gate V1ENB low) or after every comparator on it holds a latch separation of 60% of VDD. A comparator that never decides keeps its window open. Because the windows follow the circuit's own phases, they hold at every corner, for every input and with mismatch. Outside the windows, from the flash decisions to the next CLK rise, the loop filter only integrates, and truncation-error control sets the step up to the 40 ns bound.

The sequence window is what allows the 40 ns bound. Without it a step of 20 or 40 ns can pass over the whole fall of an inverter output, so the coarse window never opens and the fine one opens late (see the table of dropped settings). With it, the fall is seen as it was under the former 10 ns bound.

The guard replaced breakpoint windows at fixed delays after the CLK rise, which followed the comparator clocks of the three sign-off corners only. Those windows left the V1EN edge (212 ns after the rise at tt) to a 10 ns step, and in the dc run at tt and 0.0 of half FS the ringing after that edge set three flash code latches inside their DAC window (see the design notes, "Flash code latches changed state while holding"). At crossed corners the clocks fell outside the windows.

Any XSPICE device makes ngspice lower the truncation-error factor trtol from 7 to 1 for the whole circuit (it prints "Reducing trtol to 1 for xspice 'A' devices"). The production settings keep trtol at 1. Restoring 7 (`set xtrtol=7`) saves about a fifth of the time points. With the production guard it gave the codes of the 1 ns run, but with sequence breakpoints every 25 ns it moved one code of nine, where every setting with trtol at 1 agreed with the 1 ns run (see the fourteen-clock table below).

KLU replaced Sparse 1.3 as the matrix solver after the guard was in place. It takes the same time points and gave the same codes in nine windows, in two thirds of the run time. At the crossed corner fs_hot one comp_sa decision at -10 uV differs between KLU and Sparse 1.3 at the production step, a case far below Newton's tolerance (see the crossed-corner notes). KLU had been tried once before, with the fixed breakpoint windows, and then gave codes that differed from the 1 ns run with bits changed inside their windows. That run shared the fault of the fixed windows, whose results depended on where the steps happened to fall.

Three known-answer decks in `tests/cases/` hold the guard: a window opened by DBCK1 and shut by the decisions (steps of at most 5 ns in the coarse part, 0.5 ns in the fine part, and the bound after it), one whose comparator never decides (the window stays open), and the sequence window (steps of at most 11 ns from the CLK rise to the flash decisions, 40 ns after them).

## Comparison with a fine step

The `solver` testbench runs 30 DAC windows of the dc testbench twice, first at the production settings and then with the same guard at a 1 ns maximum step, and compares the codes window by window (`make solver`). Each run also counts the latched bits that change inside their DAC window.

With the production settings the comparison was run at tt and ff_hot and 0.7 of half FS (`signoff sim benches/design.toml solver --corner tt,ff_hot --samples 0 --at dc_input=0.7` on commit 7653264, schematic with the extracted array and comp_pre, both halves with KLU):

| corner | windows | codes that differ | largest running difference | flips, production | flips, 1 ns | time points, production / 1 ns | run time, production / 1 ns |
|---|---|---|---|---|---|---|---|
| tt | 30 | 0 | 0 cu | 0 | 0 | 27 292 / 152 596 | 716 s / 3219 s |
| ff_hot | 30 | 10 | 2 cu | 0 | 0 | 24 674 / 150 546 | 689 s / 3197 s |

At tt the 30 codes (+1 +5 +7 +11 +11 +13 +13 +15 +13 +11 +11 +11 +9 +11 +11 +9 +11 +11 +9 +11 +11 +11 +9 +11 +11 +11 +9 +11 +11 +11) are those of the 1 ns run and of the former guard's production run below. At ff_hot the first eleven agree, and every later difference exchanges +9 and +11 between nearby windows, so the running sum of the codes never departs from the fine run by more than 2 cu. The runs shared the machine with five to ten other simulations.

The former guard's production halves of the same comparison, run before the sequence window and KLU, carry no bit that changed inside its window (their 1 ns halves were stopped before their end):

| corner, input | codes of the 30 windows at the former guard settings | time points | bits changed inside a window |
|---|---|---|---|
| tt, 0.7 | +1 +5 +7 +11 +11 +13 +13 +15 +13 +11 +11 +11 +9 +11 +11 +9 +11 +11 +9 +11 +11 +11 +9 +11 +11 +11 +9 +11 +11 +11 | 42 225 | 0 |
| ff_hot, 0.7 | +3 +7 +9 +11 +13 +15 +13 +11 +11 +11 +9 +9 +11 +11 +11 +11 +11 +9 +11 +9 +11 +11 +11 +11 +9 +11 +11 +11 +9 +11 | 37 616 | 0 |
| tt, 0.0 | +1 +1 -1 +1 -1 -1 then +1 +1 -1 -1 repeated | 41 842 | 0 |

The earlier comparison, with the fixed breakpoint windows and a 10 ns bound, is kept below because it chose trapezoidal integration, which the present settings keep:

| corner | windows | codes that differ | largest running difference | flips, production | flips, 1 ns | run time, production | run time, 1 ns |
|---|---|---|---|---|---|---|---|
| tt | 30 | 4 | 2 cu | 0 | 0 | 883 s | 3326 s |
| ff_hot | 30 | 13 | 4 cu | 0 | 0 | 891 s | 3245 s |
| ss_cold | 30 | 0 | 0 cu | 0 | 0 | 931 s | 3858 s |

Every difference was a pair of adjacent windows whose codes are exchanged (+9 and +11 against +11 and +9), so the running sum of the codes never departed from the fine run by more than 2 cu at tt and 4 cu at ff_hot, and the mean code of the 30 windows agreed within 0.07 cu (0.2% FS). The loop is chaotic near the flash thresholds, so a difference of a few microvolts in one residue moves one decision by a clock, and the fine run has the same sensitivity. The ss_cold run of that comparison simulated an intermediate drawing of comp_pre that has since been redrawn. Those runs did not include the dc run at tt and 0.0, whose flash latches later changed state inside a window with those windows.

## Other checks of the settings

Fourteen clocks of the dc testbench at tt and 0.7 of half FS chose the present settings (`signoff sim` of an experimental configuration, schematic with the extracted array and comp_pre). Each run shared the eight cores with four to seven other simulations, so the run times compare only roughly. No run had a bit that changed inside its window.

| settings | time points | codes of the nine DAC windows | run time |
|---|---|---|---|
| former production: 10 ns bound, guard with fine steps every 0.25 ns, no sequence window | 17 482 | +1 +5 +7 +11 +11 +13 +13 +15 +13 | 732 s |
| the same at a 1 ns bound | 65 474 | the same | 2090 s |
| 40 ns bound, sequence window (a breakpoint every 25 ns), fine steps every 0.25 ns | 14 487 | the same | 684 s |
| 40 ns bound, sequence window (every 25 ns), fine steps every 0.5 ns | 10 850 | the same | 581 s |
| as the last, with trtol restored to 7 | 8560 | +1 +5 +7 +11 +11 +13 +13 +13 +13 | 354 s |
| production: 40 ns bound, sequence window (a breakpoint every 20 ns), fine steps every 0.5 ns, Sparse 1.3 | 11 286 | +1 +5 +7 +11 +11 +13 +13 +15 +13 | 528 s |
| production with KLU | 11 113 | the same | 342 s |
| production with trtol restored to 7 | 8661 | the same | 405 s |
| production with KLU and trtol restored to 7 | 8648 | the same | 244 s |

The last four runs shared the machine with each other and five more simulations. The sequence breakpoints every 20 ns keep the steps below 10.5 ns, as the former bound did, instead of 13 ns at every 25 ns. Every setting with trtol at 1 gives the codes of the 1 ns run in all nine windows, which the earlier 30-window production run at this corner and input also began with. At ff_hot and 0.7 of half FS the production settings with Sparse 1.3 gave +3 +7 +9 +11 +13 +15 +13 +11 +11 (10 182 time points, 538 s), the same nine codes as the same guard at a 1 ns bound (61 796 time points, 2945 s) and as the first nine windows of the former 30-window run at that corner.

Fourteen clocks of the dc testbench at tt and 0.0 of half FS, the case whose earlier run was void (`signoff sim` of an experimental configuration, schematic with the extracted array and comp_pre):

| settings | time points | codes of the nine DAC windows | bits changed inside a window |
|---|---|---|---|
| trapezoidal, 10 ns bound, fixed windows (earlier production), first run | not kept | not kept | 3 (T0 to T2 in window 9) |
| the same, rerun on a later build of the same sources | 18 268 | the same as the guard | 0 |
| trapezoidal, 10 ns bound, former step guard | 17 192 | +1 +1 -1 +1 -1 -1 +1 +1 -1 | 0 |
| trapezoidal, 1 ns bound, former step guard | 65 486 | the same | 0 |
| damped trapezoidal (`option xmu=0.4`), 10 ns bound, former step guard | 17 551 | the same | 0 |

The former step guard had fine steps every 0.25 ns and no sequence window. The fixed windows flipped the latches in one run and not in its rerun: whether the ringing after an edge sets a latch depends on where the steps happen to fall, which moves with the smallest change of the netlist's extraction or ordering. A setting that holds only by chance is not a setting, so the edges are now stepped finely. The same fourteen clocks with the fixed windows at a 1 ns bound, with gear integration or with `option xmu=0.4` had already shown no change inside a window. Damping is not needed once the guard steps the edges finely, so the production settings keep plain trapezoidal integration. Run side by side, the fourteen clocks took 867 s with the guard and 815 s with the fixed windows (18 327 and 18 459 time points, 53 401 and 51 664 iterations), so the guard costs about 6% of the run time.

The decision testbench (one comp_pre and one comp_sa at +-10 uV, +-100 uV and +-1 mV, production settings against a 50 ps bound) decides the same way at both settings. Its runs are `signoff sim benches/design.toml decision --corner tt,ss_cold,ff_hot`, with the extracted comp_pre and the schematic comp_sa. At tt the 50 ps half ran with Sparse 1.3, because with KLU it stopped at the first comparator clock with too small a step; at ss_cold and ff_hot both halves ran with KLU, before the testbench was changed.

| corner | time points, production | time points, 50 ps | decisions that differ between the settings | decisions against the input sign | slowest decision, production / 50 ps |
|---|---|---|---|---|---|
| tt | 5216 | 302 743 | 0 | comp_pre +1 at -10 uV, -100 uV and -1 mV | 17.5 / 17.4 ns |
| ss_cold | 8841 | 305 337 | 0 | comp_pre +1 at -10 uV and -100 uV | 41.9 / 41.9 ns |
| ff_hot | 4605 | 302 165 | 0 | comp_pre +1 at -10 uV, -100 uV and -1 mV | 10.7 / 10.7 ns |

comp_sa decides every sign right at every corner. The drawn comp_pre has an input offset above 1 mV, which both settings show alike (see the design notes, "Drawn comp_pre decided high at -1 mV"). With the former guard and the schematic comp_pre, the same testbench gave no decision against the input sign and slowest decisions of 4.9, 23.2 and 3.0 ns.

The timing testbench with the former guard found every decision at the three sign-off corners and at the eight crossed corners (see the crossed-corner table). At tt, ss_cold and ff_hot the production settings give the same margins within 0.5 ns as the former guard and the fixed windows (1.2821, 1.1056 and 1.3852 us, against 1.2821, 1.1057 and 1.3853 us with the former guard and 1.2821, 1.1053 and 1.3856 us with the fixed windows), in the fresh-clone `signoff run` on commit 7653264.

## Settings that were tried and dropped

| setting | result | why it was dropped |
|---|---|---|
| fixed breakpoint windows over the two decisions, 10 ns bound elsewhere | right codes at the sign-off corners in 30 windows, but 3 bits changed inside a window at tt and 0.0, and no decision found at two crossed corners | the V1EN edge and the clocks of other corners lie outside the windows |
| 40 ns maximum step with the guard but no sequence window, trtol at 7 | codes unrelated to the input in fourteen clocks at tt and 0.7 (a first code of -1, three of -1 in nine windows) | steps of 25 ns passed over the fall of DBCK1, so the fine window opened late |
| 20 ns maximum step with the guard but no sequence window, trtol at 7 | one code of -1 among codes of +11 to +15 at tt and 0.7 | as above |
| 40 ns maximum step with the guard but no sequence window, trtol at 1 | the codes of the 1 ns run in nine windows | the coarse window opened in time only because truncation-error control happened to keep the steps short before CK1 |
| trtol restored to 7 with the production guard | one code of nine differs from the 1 ns run at tt and 0.7 | less accurate than every setting with trtol at 1 |
| 50 ns maximum step with the fixed windows | codes unrelated to the input (negative codes for +0.7 of half FS) at tt and ff_hot | the 10 ns bound is needed outside the windows |
| gear, 10 ns maximum step, no windows | V1 missed its decisions at tt; the codes settled near +6.5 against +10.5 | decisions froze without the windows |
| KLU matrix solver with the fixed windows | 29 of 30 codes differ from the 1 ns run at tt and 6 bits changed inside their windows | dropped with the fixed windows; KLU with the guard is the production setting |
| a gated 2.4 GHz sine on 1 pF in place of the oscillator, to hold the step by truncation error | no shorter steps inside the window | at 10 ns steps the sine aliases, and the truncation estimate never sees it |
