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
| stf2 | gain_error_pct, mismatch samples 1 and 2 | at most 2 | 115.2 | ss_cold_rc_low, sample 1 | failing, as at the sign-off corners |
| timing | decision_margin_us | at least 0.5 | 1.101 | ss_hot_low | met |

The start-up current stays within its window at every crossed corner (0.85 to 1.27 uA), and the start-up device draws at most 6 pA once the bias has settled.

The timing testbench, with the production solver settings, finds every decision at the eight corners. The margin reads 1.101 us at ss_hot_low, 1.125 at ff_hot_rc_high, 1.217 at fs_hot, 1.255 at fs_cold, 1.296 at sf_hot, 1.324 at sf_cold, 1.358 at ss_cold_rc_low and 1.371 at ff_hot_low, against 1.282 at tt in the sign-off run on the same commit.

The stf2 testbench reads 92.8 to 115.2% in mismatch sample 1 and 13.0 to 19.5% in sample 2 over the eight corners; in sample 1 comparator x4 decides at -2.5 to -0.4 mV against its tap at +40 mV, as at the sign-off corners. With the earlier breakpoint windows at fixed delays the same testbench had printed no margin at ff_hot_rc_high and fs_hot and 0.37 us at fs_cold, because the clocks there fell outside the windows and the decisions froze; that was the solver.

The decision testbench ran at the eight crossed corners with the production settings (extracted comp_pre, schematic comp_sa). At fs_hot, fs_cold, sf_cold and ss_cold_rc_low it ran whole, with its 50 ps half; at sf_hot it ran whole on commit dbd18cf, and at ss_hot_low, ff_hot_low and ff_hot_rc_high its production half alone was run and compared with the 50 ps decisions of the run on commit 7c04ee5 (comp_sa right at every input, comp_pre +1 at every input), which no guard reaches. comp_sa decides every sign right at all eight corners. comp_pre decides +1 at every negative input at the hot corners, as at tt and ff_hot, and -1 mV right at the three cold ones in the production half, because the drawn comp_pre has an input offset near 1 mV (see the design notes, "Drawn comp_pre decided high at -1 mV").

| corner | decisions that differ from the 50 ps reference | slowest decision, production / 50 ps |
|---|---|---|
| ss_hot_low | 0 (recorded reference) | 24.8 / 24.7 ns |
| ff_hot_low | 0 (recorded reference) | 18.9 / 18.8 ns |
| sf_cold | 0 | 21.1 / 21.2 ns |
| sf_hot | 0 | 17.3 / 17.3 ns |
| fs_cold | 1 (comp_pre at -1 mV) | 20.7 / 21.5 ns |
| fs_hot | 0 | 14.0 / 14.0 ns |
| ss_cold_rc_low | 0 | 41.3 / 41.4 ns |
| ff_hot_rc_high | 0 (recorded reference) | 10.7 / 10.6 ns |

At fs_cold the production settings decide comp_pre -1 at -1 mV, where the 50 ps reference decides +1, and so does the former setting with 0.2 ns over the whole comparator window. That decision takes 20.7 ns, against 16 ns at every other input of the same run, so -1 mV lies close to comp_pre's own threshold at that corner, where microvolts of integration error decide; the 0.5 ns steps before the latch regenerates move it. The case is listed in `signoff/pending` (`decision_fs_cold`). With the former XSPICE guard the failing case had been comp_sa at -10 uV at fs_hot, which the 50 ps reference and Sparse 1.3 decided -1 and KLU +1; the present settings decide it -1. The dc testbench ran at +0.7 of half FS at seven of the crossed corners (`signoff sim benches/design.toml dc --samples 0 --at dc_input=0.7` on commit dbd18cf, all but ff_hot_rc_high, schematic with the extracted array and comp_pre). The code error is 0.00% FS at all seven, with no latched bit changed inside its window and no late step window, and the model agrees within 0.104% FS (sf_hot). The analog power reads 22.2 to 29.9 uW (ff_hot_low), figured at 1.8 V whatever the run's supply; the power rows hold at tt only.

## Runs

The stf2 and timing figures come from `signoff sim benches/design.toml stf2 --samples 2` and `signoff sim benches/design.toml timing --samples 0` over the eight corners on commit 8967c26, the circuits of this release (extracted array and comp_pre). The decision testbench ran before quant_timing last changed, to make ELD and ELDB that never overlap, and was not rerun at the crossed corners.

The stability, startup and noise figures come from one `signoff sim` run of `benches/design.toml` over the eight corners (5 minutes on three cores), before the comparators were last changed; none of these testbenches contains a comparator. On commit 7c04ee5, with the former XSPICE guard, the timing testbench gave the same worst figure to the digits shown.

The decision figures above come from the present step guard: `signoff sim benches/design.toml decision --samples 0` at fs_hot, fs_cold, sf_cold and ss_cold_rc_low on the sources of commit 104dd70, and the decision testbench's production half alone at the other four corners with the same guard. The stability, startup and noise testbenches hold no comparator and run without the guard.
