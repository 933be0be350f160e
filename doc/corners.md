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

All figures are from the schematic, except stf2, which simulates the residue array and comp_pre from their extracted layouts. The noise row runs at 27 C and 105 C at each corner, as the specification states it.

| testbench | figure | limit | worst over the eight corners | where | state |
|---|---|---|---|---|---|
| stability | pm_ota1_deg | at least 45 | 75.1 | ff_hot_low | met |
| stability | pm_ota2_deg | at least 45 | 56.3 | ff_hot_low | met |
| stability | pm_cm1_deg | at least 45 | 55.2 | ss_cold_rc_low | met |
| stability | pm_cm2_deg | at least 45 | 78.3 | ss_cold_rc_low | met |
| startup | settle_us, ramps of 1 us and 1 ms and the supply dip | at most 50 | 0.47 | fs_cold, 1 us ramp | met |
| noise | input_uvrms | at most 70 | 15.0 | ss_hot_low, 27 C | met |
| stf2 | gain_error_pct, no mismatch | at most 2 | 0.14 | ff_hot_low | met |
| timing | decision_margin_us | at least 0.5 | 0.37 at fs_cold; no figure at ff_hot_rc_high and fs_hot | fs_cold | missed |

The start-up current stays within its window at every crossed corner (0.85 to 1.27 uA), and the start-up device draws at most 6 pA once the bias has settled.

The timing testbench missed at three corners. The comparator clocks there fall outside the breakpoint windows of the production solver settings, which follow the clocks of the three sign-off corners only (CK2 at 631 ns after the rise at ff_hot_rc_high against a window at 358 to 385 ns, and at 536 ns at fs_hot against 460 to 488 ns). Without the windows a StrongARM regenerates under a step much longer than its time constant, and the decision freezes. This is a fault of the simulation settings at those corners, not a measured fault of the circuit, but it is unproven either way, so the three cases are listed in `signoff/pending`. The decision and dc testbenches were not run at the crossed corners.

## Runs

The stability, startup and noise figures come from one `signoff sim` run of `benches/design.toml` over the eight corners (5 minutes on three cores), before the comparators were last changed; none of these testbenches contains a comparator. The stf2 and timing figures come from runs with the final comparator and quantizer timing schematics.
