# Crossed corners

The sign-off runs at tt, ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). Each block's shortest testbench was also run once, outside the sign-off, at eight corners that cross those extremes. They are defined in `benches/design.toml` and run by `make corners`.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 105 C | high |
| ff_hot_low | ff | 1.62 V | 105 C | low |
| sf_cold, sf_hot | sf | 1.8 V | -40 C, 105 C | typical |
| fs_cold, fs_hot | fs | 1.8 V | -40 C, 105 C | typical |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_rc_high | ff | 1.98 V | 105 C | high |

## Results

All figures are from the schematic, except stf2 and timing, which simulate the residue array and comp_pre from their extracted layouts. The noise row runs at 27 C and 105 C at each corner, as the specification states it.

| testbench | figure | limit | worst over the eight corners | where | state |
|---|---|---|---|---|---|
| stability | pm_ota1_deg | at least 45 | 75.1 | ff_hot_low | met |
| stability | pm_ota2_deg | at least 45 | 56.3 | ff_hot_low | met |
| stability | pm_cm1_deg | at least 45 | 55.2 | ss_cold_rc_low | met |
| stability | pm_cm2_deg | at least 45 | 78.3 | ss_cold_rc_low | met |
| startup | settle_us, ramps of 1 us and 1 ms and the supply dip | at most 50 | 0.47 | fs_cold, 1 us ramp | met |
| noise | input_uvrms | at most 70 | 15.0 | ss_hot_low, 27 C | met |
| stf2 | gain_error_pct, mismatch samples 1 and 2 | at most 2 | 0.213 | ss_cold_rc_low, sample 1 | met |
| timing | decision_margin_us | at least 0.5 | 1.101 | ss_hot_low | met |

The start-up current stays within its window at every crossed corner (0.85 to 1.27 uA), and the start-up device draws at most 6 pA once the bias has settled.

The timing testbench, with the production solver settings, finds every decision at the eight corners. The last decision ends 0.39 us (ff_hot_low) to 0.66 us (ss_hot_low) after the CLK rise, and CK2 comes 382 to 650 ns after it. With the earlier breakpoint windows at fixed delays the same testbench had printed no margin at ff_hot_rc_high and fs_hot and 0.37 us at fs_cold, because the clocks there fell outside the windows and the decisions froze; that was the solver, as the runs with the guard show (1.125, 1.217 and 1.255 us).

The decision testbench ran at five of the crossed corners (`signoff sim benches/design.toml decision --samples 0` on commit 7c04ee5, extracted comp_pre, schematic comp_sa). comp_pre decides +1 at every negative input, as at the sign-off corners (its offset is above 1 mV, see the design notes), and comp_sa decides every sign right in the 50 ps reference.

| corner | decisions that differ between the settings | slowest decision, production / 50 ps |
|---|---|---|
| ss_hot_low | 0 | 24.8 / 24.7 ns |
| ff_hot_low | 0 | 18.9 / 18.8 ns |
| fs_cold | 0 | 20.8 / 21.5 ns |
| fs_hot | 1 (comp_sa at -10 uV) | 14.0 / 14.0 ns |
| ff_hot_rc_high | 0 | 10.6 / 10.6 ns |

At fs_hot the production settings decide comp_sa +1 at -10 uV, where the 50 ps reference decides -1. The production step with Sparse 1.3 in place of KLU also decides -1, so the matrix solver's rounding moves that decision, not the step. A 10 uV input lies far below Newton's convergence tolerance on the comparator's input nodes (reltol 1e-3 of 0.45 V), so both solutions are within tolerance, and in the loop such a decision is worth 0.0005 cu. The case is listed in `signoff/pending`. The dc testbench was not run at the crossed corners, because a dc run takes 40 to 70 minutes at each corner.

## Runs

The stability, startup and noise figures come from one `signoff sim` run of `benches/design.toml` over the eight corners (5 minutes on three cores), before the comparators were last changed; none of these testbenches contains a comparator. The timing and stf2 figures come from `signoff sim benches/design.toml timing --samples 0` and `signoff sim benches/design.toml stf2 --samples 2` over the eight corners on commit 7c04ee5, with the production solver settings (40 ns bound, KLU and the step guard with its sequence window), the final comparator and quantizer timing schematics and the drawn array and comp_pre. The margins of all eight corners and the worst stf2 figure are those of the former guard (10 ns bound, Sparse 1.3, no sequence window) to the digits shown.

The timing, stf2 and decision runs above used the former step guard, whose XSPICE oscillator set breakpoints over the decisions (see the solver settings, "Earlier settings"). None of them has been repeated with the bound-step guard of the present settings. The stability, startup and noise testbenches hold no comparator and run without the guard.
