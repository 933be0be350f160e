# STF2 against the flash's own thresholds

The specification's row: |STF2 − 1| at most 2% at every corner with mismatch, on the extracted core. STF2 is the second stage's gain on −E1 (Multi-Bit CT Sturdy MASH, Section II-A, equation 2): for this zeroth-order stage, the step that C_V1 puts on the top plates against four spacings of the flash's own decision thresholds.

## How it is measured

The stf2 testbench runs the quantizer, the residue array and the flash with y from OTA2 through R2, C2 and Rz, and VCM and the taps from the ladder. The servo holds y at +14 cu for one run and at −14 cu for the other, so that the 1.5-bit decision is +1 and −1. From the second clock of each run a differential charge on the held top plates (2 fF a side, 10 ns after the rise) brings the residue to the threshold of x4 (+2 cu) in the first run and of x2 (−2 cu) in the second. The charge is set clock by clock: the first clock aims at the tap, a side not yet seen is sought 12 mV past the tap and then twice as far each clock, and once both sides are seen each clock aims at the middle of the bracket between the residues that the comparator put below and above its threshold, until the bracket is 0.4 mV wide or clock 16 has decided. A bracket of 0.4 mV leaves each threshold within 0.2 mV, about 0.5% of the spacing. Two search paths through the same sample have given figures up to 2.2 points apart (tt, sample 6: 34.8 and 37.0%), because a threshold also moves with the codes that went before it. Every clock gives a C_V1 step, the sampled residue less the residue at CK2. The spacing is half the distance between the thresholds of x4 and x2, and the figure is the worse of the two signs of the mean step against four spacings. The testbench also prints the top plates' common mode less that of TP1 and TN1 at the decision (`cm_offset_mv`).

All figures below are from `signoff sim signoff/nap_sturdy.toml stf2 --corner C` (residue_array and comp_pre extracted, comp_sa, quant_timing, ladder, OTA2 and bias from their schematics), without mismatch unless a sample is named.

## The circuit before

| corner | x2, x4 threshold | spacing against 40 mV | step against 160 mV | top plates less taps | \|STF2 − 1\| |
|---|---|---|---|---|---|
| tt | −43.2, +43.0 mV | +7.81% | −0.13% | +10.1 mV | 7.37% |
| ss_cold | −43.8, +45.2 mV | +11.19% | −0.17% | +6.8 mV | 10.22% |
| ff_hot | −42.4, +42.6 mV | +6.30% | −0.15% | +13.9 mV | 6.08% |

Two causes. The ELD elements' neutral switches (gate ELD, to VCM) turned on about a nanosecond before their drive stacks to VSS (gate ELDB, one inverter later) turned off, so at each rise half of the eighteen elements joined VCM to VSS: VCM fell by 60 mV within 2 ns and was still 25 to 30 mV low at the flash decision, and the bottom plates, sampled at that low VCM and then driven to VREF and VSS, lifted the top plates' common mode above the taps'. And comp_sa's residue pair and reference pair shared one tail, so a common-mode difference between them steered tail current from one pair to the other and scaled the threshold.

## Attempt 1: ELD and ELDB that never overlap

quant_timing now makes ELD and ELDB from two cross-coupled NOR gates: ELD rises only after ELDB has fallen and ELDB rises only after ELD has fallen. VCM no longer steps at the rise (446 mV at the decision at tt, against 419 mV before).

| corner | x2, x4 threshold | spacing | step | top plates less taps | \|STF2 − 1\| |
|---|---|---|---|---|---|
| tt | −38.2, +38.7 mV | −3.80% | −0.13% | −5.2 mV | 3.81% |

The top plates now sit 5 mV below the taps, and the shared tail turns that into a threshold 3.8% inside the taps.

## Attempt 2: a tail for each pair in comp_sa

comp_sa's one tail switch (W 0.6, L 0.5) became two, W 0.42 and L 0.7, one for the residue pair and one for the reference pair, so that each pair's tail resistance degenerates its own common mode and no current moves between the pairs.

| corner or sample | x2, x4 threshold | spacing | step | top plates less taps | \|STF2 − 1\| |
|---|---|---|---|---|---|
| tt | −40.3, +40.5 mV | +0.98% | −0.13% | −5.0 mV | 1.10% |
| ss_cold | −39.1, +39.8 mV | −1.41% | −0.17% | −3.6 mV | 1.26% |
| ff_hot | −40.5, +40.5 mV | +1.22% | −0.14% | −7.2 mV | 1.34% |

Without mismatch the row was met at the three corners. In the sign-off run of commit 5ba68e7, which carried this comp_sa, the ten mismatch samples at each corner read 0.06 to 60.7% over the 22 runs that pinned both thresholds (worst ff_hot, sample 6), and in the other 8 a threshold lay so far from its tap that twelve clocks did not pin it within 0.5 mV. The same run's model read sndr 61.6 dB at ss_cold, RC x 1.2, sample 3, against the 68 dB of the specification: the block simulation put that sample's flash thresholds at −133.5, −79.4, −23.3, +3.8, +55.7, +90.4 and +102.0 mV. With the shared tail back, that point reads 69.1 dB (`signoff sim signoff/nap_sturdy.toml model --corner ss_cold --samples 3 --at rc_scale=1.2`), and 62.0 dB with the split tails and the threshold deck at the taps' common mode, so the split tails, not the deck, cost the SNDR. The split tails were taken out again.

## Attempt 3: longer tails

With the two tails at W 0.42 and L 2, tt read −40.3 and +40.4 mV, a spacing 0.97% wide and |STF2 − 1| of 1.09%, the same as at L 0.7; longer tails do not touch the offsets that dominate with mismatch.

## What is left

comp_sa keeps its one tail, and quant_timing keeps the non-overlapping ELD and ELDB of attempt 1. Without mismatch the row reads 3.35% at tt, 6.32% at ss_cold and 3.29% at ff_hot (`signoff sim signoff/nap_sturdy.toml stf2 --corner C --samples 0` on the testbench of commit 8967c26), with the top plates 4 to 7 mV below the taps. In the sign-off run of commit 8967c26 the ten mismatch samples read 5.9 to 100.7% at tt, 13.4 to 109.0% at ss_cold and 4.1 to 93.8% at ff_hot, 109.0% at worst (ss_cold, sample 1, where x4 decides at −1.7 mV against its tap at +40 mV). Over the 30 runs the thresholds of x2 and x4 lie from 41.7 mV inside to 26.3 mV outside their taps, while the C_V1 step stays within 0.29% of 160 mV: comp_sa's offsets, which the threshold spacing takes in full, decide the row. A least-squares fit over all seven thresholds would only divide them by about five. Meeting the row needs comp_sa offsets near 1 mV, from input pairs some 25 times larger in area (at the cost of their capacitance on the top plates) or from an offset calibration, together with a comparator whose threshold does not follow the common-mode difference of its pairs. The row is listed in `signoff/pending`.
