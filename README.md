# nap-sturdy

nap-sturdy is a microwatt delta-sigma ADC core for rail and current-sense telemetry on SKY130. It is a second-order continuous-time sturdy MASH modulator clocked at 256 kHz for a 2 kHz band (OSR 64). An active-RC loop filter drives a 1.5-bit quantizer, a capacitor array takes that quantizer's residue by charge redistribution, and a zeroth-order 3-bit flash quantizes the residue. Both codes return in parallel through fifteen equal res_high_po DAC elements, so the loop feeds back the combined code c = 8 V1 + V2 and the cancellation of the first-stage error rests on a capacitor ratio instead of on RC. A SystemVerilog sinc3 decimator by 32 turns the codes into 20-bit words at 8 kHz, and a SystemVerilog real-number model with block parameters simulated at each corner carries the long records (SNDR) that the transistor runs cannot.

```
 INP/INN --Rin--+--[OTA1, C1]--x1--R2--+--[OTA2, C2+Rz]--y--+--> residue array, top plates track y
   (0.45 V CM)  |   reset switches across C1, C2 (RST_N)   |      | sample on CLK rise, ELD step k0 c[n-1]
                |                                          |      +--> 2 x comp_pre at +-4 cu: HI, LO
                |                                          |      |    C_V1 switches by V1: residue
                |                                          |      +--> 7 x comp_sa on ladder taps: T[6:0]
                +<--- 15 DAC elements <--------------------+-- codes latched on the CLK fall
                      HI x4, !LO x4, T[6:0] x1                    c = 2 popcount(15 bits) - 15
 VREF 0.9 V -> DAC elements, ladder (VCM 0.45 V)      bias (beta multiplier) -> OTAs, preamplifiers
```

## Results

The figures below come from the `signoff run` of a fresh-clone `.ci/run` on commit 8967c26, the circuits, model, decimator, testbenches and solver settings of this release. Each gives the worst case over the corners, inputs, RC scales and mismatch samples of its row. The residue array and comp_pre are simulated from their extracted layouts, every other block from its schematic (transistor level, estimated wire loads). The datasheet, `doc/datasheet.md`, gives every row with its margin, and the power and noise of each block.

| row | limit | result | where | state |
|---|---|---|---|---|
| stf2_error, \|STF2 - 1\| against the flash's own thresholds, extracted array and comp_pre, ten mismatch samples | 2% | 109.0% (4.1 to 109.0% over the 30 runs; 6.32% at ss_cold without mismatch) | ss_cold, sample 1 | failing, listed in `signoff/pending` |
| dc_code, DC code error after 100 clocks from reset | 1% FS | 0.00% FS in all nine runs (no latched bit changed inside its window and no late step window) | every corner and input | met |
| power, analog with reference current | 40 uW | 24.54 uW (24.43 to 24.54 over the three inputs) | tt, 1.8 V, 27 C, +0.7 of half FS | met |
| power_stretch | 25 uW | 24.54 uW | tt | stretch, met |
| noise, input-referred 10 Hz to 2 kHz, .noise estimate | 70 uVrms | 15.0 uVrms | ss_cold process and supply, 27 C | met |
| sndr, model at -3 dBFS and 1 kHz, RC x 0.8 to 1.2, three mismatch samples | 68 dB | 69.08 dB (69.08 to 87.06 over the 27 runs) | ss_cold, RC x 1.2, sample 3 | met |
| sndr_stretch | 74 dB | 69.08 dB | ss_cold, RC x 1.2, sample 3 | stretch, missed |
| model_agreement, model against transistors on the dc_code runs | 0.5% FS | 0.00% FS in all nine runs | every corner and input | met |
| stability_ota1, phase margin | 45 deg | 75.4 deg | ff_hot | met |
| stability_ota2 | 45 deg | 55.6 deg | ff_hot | met |
| stability_cm1, Tian probe in the CMFB path | 45 deg | 61.3 deg | ss_cold | met |
| stability_cm2 | 45 deg | 81.8 deg | ff_hot | met |
| startup, within 5% after the ramp and after a dip | 50 us | 0.64 us | ss_cold, 1 us ramp | met |
| logic_bench, decimator against its reference, Verilator and Icarus | 0 | 0 failures | | met |
| logic_reset, unknown outputs after reset, Icarus | 0 | 0 | | met |
| flow_routing, detailed-routing violations | 0 | 0 | stock flow, sky130hd | met |
| flow setup slack, slow and fast, 5% derate | 0 ns | 3870.0 and 3882.3 ns | | met |
| flow hold slack, slow and fast, 5% derate | 0 ns | 0.118 and 0.091 ns | | met |
| decision_margin (project row), last decision to a 45% duty CLK fall | 0.5 us | 1.104 us | ss_cold | met |
| function_typ, sine run from reset, sinc3 of the code against sinc3 of the input | 1% FS | 0.153% FS (no latched bit changed inside its window, no late step window) | tt | met |
| function_corners | 1% FS | 0.220% FS (0.153% at tt, 0.108% at ff_hot; no latched bit changed inside its window, no late step window) | ss_cold | met |

In that run the inverted CMFB sense in OTA1 fails stability_cm1 and the comb stage off by one fails logic_bench, as they must. The third planted fault, a DAC element with its ground-side Ru drawn 301 um long instead of 3010 um, is not caught cleanly. It brings sndr down to 5.5 to 35.4 dB in 15 of its 27 runs, but in the other 12 the block simulations cannot hold the loop filter's operating point for the noise estimate, and the model testbench stops without a figure. The sign-off counts that as a crash, so the fault stands in `signoff/pending`.

stf2_error is not met. The stf2 testbench holds the C_V1 step against four spacings of the flash's own thresholds, found from the decisions of x2 and x4 on the real top plates. Over the 30 runs of the run above it reads 5.9 to 100.7% at tt, 13.4 to 109.0% at ss_cold and 4.1 to 93.8% at ff_hot. The C_V1 step stays within 0.29% of 160 mV, but comp_sa's offsets put the thresholds of x2 and x4 from 41.7 mV inside to 26.3 mV outside their taps, and in sample 1 x4 decides at -1.7 mV against its tap at +40 mV. Without mismatch the testbench reads 3.35% at tt, 6.32% at ss_cold and 3.29% at ff_hot (`signoff sim signoff/nap_sturdy.toml stf2 --corner C --samples 0` on commit 8967c26), because comp_sa's threshold follows the common-mode difference between top plates and taps, which sit 4 to 7 mV apart at the decision. A comp_sa with a tail for each pair read 1.10 to 1.34% without mismatch, but up to 60.7% with it and 61.6 dB of model SNDR in one sample, so it was not kept. The row needs comp_sa offsets near 1 mV. The attempts are recorded in "STF2 against the flash's own thresholds".

The sign-off notes that the operating points of the dc run at ss_cold and 0.0 of half FS and of the sine run at ss_cold converged only through ngspice's transient fallback. RST_N holds the integrators shorted and c at -1 for the first three clocks, so those runs also start from a known state; the dc run's code error is 0.00% FS and the sine's track error 0.220% FS.

The DC code holds beyond the three inputs of the specification. At tt, -0.9 of half FS reads 0.00% FS and +0.9 reads 0.10% FS (24.55 uW), with no latched bit changed inside its window (`signoff sim benches/design.toml dc --corner tt --samples 0 --at dc_input=-0.9,0.9` on commit 7653264, extracted array and comp_pre).

After 50 clocks at 1.2 of half FS, the input steps to 0.5 of half FS, and the code settles within 29 clocks at tt, 35 at ss_cold and 23 at ff_hot. Settled means that every later 8-clock mean lies within 1 cu of its ideal value (`make overload`, schematic with the extracted array and comp_pre, on commit 7653264 at tt and ff_hot with 49 clocks after the step, and on commit 7c04ee5 at ss_cold with 80). The code holds +15 for some 21 to 25 clocks after the step, then undershoots to +3 before it settles. The integrator waveforms of these runs were not examined.

OTA1's own input noise is 6.98 uVrms at worst (its own flicker and thermal limits are 25 and 2 uVrms), and the poly resistors' .noise output is within 0.003% of 4kTR. Noise is a `.noise` estimate of the loop filter with the DACs quiescent, because ngspice has no periodic noise analysis and its devices are silent in transient. Every row of the specification that is not met yet is listed, with its reason, in `signoff/pending`.

The drawn core has its own configuration, `signoff/core.toml`, which checks DRC, LVS and extraction of residue_array and comp_pre and runs the core testbench on the extracted netlists. Its row core_stf2 reads 0.68% at worst of ten samples at each of tt, ss_cold and ff_hot in that run (ff_hot, sample 4), and its planted fault (an open array unit) fails LVS as it must. The extracted wiring adds about 58 fF to each top plate.

Each whole-modulator run is void when any latched bit (HI, LO, T0 to T6) crosses its logic threshold later than 20 ns after the CLK fall that opens its DAC window, or when a phase edge (ELD, CK1, V1EN, CK2) arrives before the solver's step guard has turned fine. The dc and sine measurements then print only `code_flips` and `late_windows` and fail. The production solver settings (trapezoidal integration, trtol 2, an 80 ns bound, the KLU matrix solver, and a step guard that follows the quantizer's own phases and bounds the step through a Verilog-A `$bound_step` device, at 10 ns while the phases run, 1 ns over each logic edge, 0.5 ns over each comparator clock while the latches integrate and 0.2 ns while a latch regenerates) and their checks against a fine step are in `doc/solver_settings.md`, and the crossed corners are in `doc/corners.md`.

## Getting started

On a fresh machine, install the packages and run every check with:

```
bash .ci/run
```

It installs what the build needs (libopenblas-dev, and numpy, scipy, pytest and pydsm from PyPI), builds the netlists from the schematics, the core layout from its Magic script and the model under Verilator (`make`), runs the unit tests (`make test`) and then `signoff run` on every configuration in `signoff/`. The project needs the `signoff` command, the project's sign-off tool, besides ngspice, xschem, Magic, Verilator, Icarus Verilog, Yosys, OpenROAD with the stock flow (ORFS) in `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| target | what it runs |
|---|---|
| `make typ` | the sine testbench (whole modulator, 1 kHz at -3 dBFS) at tt, with V1, V2 and the combined code printed clock by clock |
| `make core` | draws residue_array and comp_pre into `build/layout` |
| `make solver` | 30 clocks of dc at the production solver settings and at a 1 ns step, code by code, at tt, ss_cold and ff_hot and at -0.7, 0 and +0.7 of half FS |
| `make corners` | each block's shortest testbench at the eight crossed corners |
| `make mc` | dc at the three inputs with five fixed seeds at tt, ss_cold and ff_hot |
| `make overload` | 50 clocks at 1.2 of half FS, then 80 at 0.5, and the clocks until the code settles |
| `make model` | the block simulations at tt and the real-number model at -3 dBFS and 1 kHz, with every parameter and the SNDR printed |
| `make logic` | the decimator against its reference under Verilator and Icarus, and the reset test |
| `make flow` | the decimator through the stock OpenROAD flow on sky130hd, with the slacks at the slow and fast corners |

The design-time targets use `benches/design.toml`, which adds the crossed corners and the design-time testbenches to the sign-off configuration. Their runs are long (about 14 s a whole-modulator clock at tt with the machine full), and the sign-off does not repeat them.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 0.9 V reference |
| INP, INN | input | common mode 0.45 V, full scale +-0.9 V differential |
| CLK | input | 256 kHz, 50% duty |
| RST_N | input | low shorts the integrators and holds c = -1; release it just after a CLK fall |
| HI, LO, T[6:0] | output | codes, latched on the CLK fall |

The decimator (`rtl/decimator.sv`, module `decimator`) takes CLK, RST_N, HI, LO and T[6:0] and gives DATA[19:0] with a VALID strobe. Its ports, timing and use are in the datasheet, `doc/datasheet.md`.

One code unit (cu) is 60 mV differential at the input, so c = +-15 is +-0.9 V. The ideal DC code for an input of x half-FS is 15 x. The codes are valid from the second CLK fall after RST_N rises.

## Design

The loop coefficients come from `scripts/loop_synthesis.py`. It synthesises a second-order NTF with a peak gain of 1.5 (pydsm), maps it to the continuous-time loop with a half-period NRZ delay and the array's k0 path by impulse invariance, prints the component values, checks the loop in a behavioural simulation from 0.61 to 1.55 of nominal RC, and with `--check-netlist` holds the netlists to those values. The design follows A 76.6-dB-SNDR 50-MHz-BW 29.2-mW Multi-Bit CT Sturdy MASH With DAC Non-Linearity Tolerance, Sections II-A, II-D and IV-C.

| block | file | what it is |
|---|---|---|
| ota1, ota2 | xschem | Miller two-stage OTAs, PMOS input at 0.45 V, resistive common-mode sense |
| bias | xschem | beta multiplier with start-up, PB and NB in 0.25 uA units |
| comp_pre | xschem, Magic | preamplifier, StrongARM and NAND SR latch of the 1.5-bit quantizer; drawn as mirror-image halves |
| comp_sa | xschem | StrongARM with two input pairs and NAND SR latch, one per flash threshold |
| residue_array | xschem, Magic | MIM groups C_V1, ELD and remainder on one top plate a side, with their switches; drawn common-centroid with a ring of dummies |
| quant_timing | xschem | delayed clocks, C_V1 gating, code latches and reset sequencing |
| ladder | xschem | 90 res_high_po units from VREF to VSS with decoupled taps |
| dac_unit | xschem | one DAC element: two Ru steered between the first virtual grounds |
| loop_filter, quantizer, flash, dac, modulator | spice | the levels above the leaves |

The StrongARMs regenerate in a few nanoseconds (a 10 uV decision takes 5 ns at tt and 23 ns at ss_cold with the schematic comp_pre, 17 and 42 ns with the drawn one) and carry no load that serves the simulator. Their tails are clocked after their reset switches open, and their outputs drive a NAND SR latch through inverters. The quantizer's delayed clocks put the ELD step, CK1, V1EN and CK2 at 43, 128, 213 and 472 ns after the CLK rise at tt, so the last decision is done 0.48 us after the rise at tt and 0.65 us at ss_cold (timing testbench in the run above, extracted array and comp_pre).

`layout/core.tcl` draws residue_array and comp_pre in Magic from the cells' netlists, so the layout follows the schematics. The array's 108 units sit in two mirrored 6 by 9 blocks, with C_V1, the HI and LO groups of the ELD units and the remainder centred on each block, and 46 dummies around the edge. comp_pre is drawn as two mirror-image halves about one axis, with its clock devices on the axis and shielded rows for the nets that cross it.

![Drawn core](doc/core_layout.png)

The real-number model (`model/sturdy_model.sv`) runs the same loop as state equations: both active-RC integrators with their OTAs' gain, bandwidth and output swing, stepped in 128 fixed sub-steps per half clock, the fifteen DAC element weights, the array's D1eff and k0, the measured thresholds of both comp_pre and the seven comp_sa, and an input-referred noise sequence sized from the .noise estimate. Every one of these comes from `model/block_params.py`, which simulates the blocks (`model/decks/`) at the corner and mismatch sample of the run with the same models and cells as the transistor testbenches, extracted core included. The model runs under Verilator (built by `make`) and Icarus from one source and gives identical codes in both. Integrator RC scales through the capacitors, so the DAC and input resistors keep their ratio.

The sinc3 decimator (`rtl/decimator.sv`) combines the fifteen element bits into c on each CLK fall, integrates three times at 256 kHz and differences three times at 8 kHz in 20-bit arithmetic. `flow/run.sh` takes it through the stock OpenROAD flow on sky130hd and times the routed design at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C) libraries with a 5% derate.

Design failures met on the way, with their causes and fixes, are in `doc/design_notes.md`. The design review of the plan is in `doc/design_review.rst`.

## Simulation cost

The whole modulator has 731 MOSFETs and, in the dc testbench, 4519 circuit equations. With the production solver settings a clock takes 440 to 460 time points at tt, 546 to 561 at ss_cold and 438 to 448 at ff_hot (34 clocks of the solver testbench at three inputs, commit d29ed7d), against about 570, 740 and 535 with 0.2 ns over the whole of each comparator window and about 800 at tt with the former XSPICE guard (see `doc/solver_settings.md`). In the fresh-clone `.ci/run` on commit 8967c26, alone on the machine, a dc run took 23 to 25 minutes at tt and ff_hot and 27 to 28 at ss_cold, a sine run 48 minutes at tt and ff_hot and 54 at ss_cold, and an stf2 run 4.6 to 6.5 minutes. The sign-off of the core took 2.7 minutes, that of the modulator 123.4 (105.0 for its rows, 18.4 for its planted faults) and the whole `.ci/run` 129.4 minutes, with about 654 processor-minutes in all, 162 of them in the 30 stf2 runs. The sign-off starts its runs in the order of its rows, so the stf2 runs fill the first 21.5 minutes of the eight cores, the sine runs start 51 minutes in, after the dc and model runs, and only two of the eight workers run the 27 model runs of the DAC fault. The project's CI ran commit 5a1e33a, whose stf2 testbench took about one processor-minute a run, in 98.4 minutes (77.7 for the modulator's rows and 16.1 for its planted faults); the present one adds about 130 processor-minutes, some 16 minutes of the eight cores. This misses the target of 3 s a clock, 20 minutes for the longest run and 90 minutes for the whole `.ci/run`, and on this machine the whole `.ci/run` takes longer than the 120 minutes that CI allows. The sine's time-out is 70 minutes, which stops a hung run and leaves room for a slower machine. Device bypass cut a dc run by about 12% but moved codes 4 cu from the 1 ns run at ss_cold and one comp_sa decision at ff_hot, and two workers a core made the whole `.ci/run` on commit d32bdcc take 136 minutes, so neither is used. The model's threshold deck stops each run once its latches have decided, which shortens every model run; the whole `.ci/run` has not been timed since. Each attempt is in `doc/attempts/speed.md`. The stf2 testbench finds the flash's thresholds clock by clock, in two runs of up to 16 clocks; in the run above each took 14 to 19 deciding clocks in all, where the former testbench, which read no comparator decision, took 6.

## Testbenches

| bench | what it runs | figures |
|---|---|---|
| dc | whole modulator from reset, DC input, 100 clocks | code_error_pct, analog_uw, mean_v1, mean_v2, mean_c, code_flips, late_windows |
| sine | whole modulator from reset, 1 kHz at -3 dBFS, 222 DAC windows from the trough to the crest of the tone | track_error_pct at every clock, code_flips, late_windows |
| stf2 | quantizer, array and flash, y from OTA2 with R2, C2 and Rz at +14 and -14 cu, VCM and taps from the ladder; a charge on the held top plates brings the residue to the thresholds of x4 and x2, clock by clock | gain_error_pct (mean C_V1 step against four spacings of those thresholds), spacing_error_pct, step_error_pct, cm_offset_mv (top plates less taps at the decision) |
| noise | .noise of the loop filter, DACs quiescent | input_uvrms, ota1_input_uvrms, ru_noise_ratio |
| stability | loop gain of both integrators and both common-mode loops (Tian probes in the CMFB sense paths), VCM from the ladder, at balance and +-0.25 V a side | pm_ota1_deg, pm_ota2_deg, pm_cm1_deg, pm_cm2_deg, ota1_offset_mv, ota1_a0_db |
| startup | bias on a supply ramp and after a dip to 0.5 V for 10 us | settle_us, ib_final_ua, startup_leak_na |
| timing | quantizer and flash with a 45% duty clock, y ramped across the thresholds | decision_margin_us |
| core (signoff/core.toml) | the drawn array and both comp_pre alone, phases from the testbench, against an exact ladder | stf2_error_pct |
| decision (design) | one comp_pre and one comp_sa at +-10 uV, +-100 uV and +-1 mV, production settings against a 50 ps step | decision_mismatches, decision_slowest_ns |
| switching (design) | C_V1 drive and neutral switch overlap, idle current of quant_timing and the array at ff_hot | v1_overlap_on_ns, v1_overlap_off_ns |
| solver (design) | 30 clocks of dc at the production settings and at a 1 ns step with trtol 1 | code_differences, running_difference_cu, code flips and late windows of both runs |
| overload (design) | 50 clocks at 1.2 of half FS, then 80 at 0.5 | recovery_clocks |
| model | block simulations at the run's corner and sample (`model/block_params.py`), then the real-number model for 1024 + 2^15 clocks at -3 dBFS and 1 kHz with RC scaled by {rc_scale} | sndr_db, signal_dbfs, and every block parameter |
| logic | the decimator around the model under Verilator and Icarus against a direct convolution, and the Icarus reset test | failures, unknown_outputs |
| flow | the decimator through the stock OpenROAD flow (sky130hd, slow and fast corners, 5% derate), timed one corner at a time | route_violations, setup and hold slack at each corner |

The dc testbench also runs the model at the same corner and input, from the same reset state and over the same 64 windows, with block parameters simulated from the run's own models and cells, and prints `model_diff_pct`. The model runs without its noise there, because the transistors are silent in transient.

The track error compares sinc3/32 of the code with sinc3/32 of the input averaged over each DAC pulse window, because c[n] follows the input at the centre of its own DAC pulse. Both are taken at every clock whose whole filter support lies in the run. The tone's trough falls where the first such output is centred, so the 129 outputs span the tone from its trough to its crest. The measurements written in Python are in `scripts/measure.py` and the post scripts in `benches/`, and each measurement written in an ngspice control block is an include that its testbench and its known-answer decks in `tests/cases/` share. All of them are tested in `tests/`.
