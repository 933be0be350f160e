# STF2 against the flash's own thresholds

The specification's row: |STF2 − 1| at most 2% at every corner with mismatch, on the extracted core. STF2 is the second stage's gain on −E1 (Multi-Bit CT Sturdy MASH, Section II-A, equation 2): for this zeroth-order stage, the step that C_V1 puts on the top plates against four spacings of the flash's own decision thresholds.

## How it is measured

The stf2 testbench runs the quantizer, the residue array and the flash with y from OTA2 through R2, C2 and Rz, and VCM and the taps from the ladder. The servo holds y at +14 cu for one run and at −14 cu for the other, so that the 1.5-bit decision is +1 and −1. From the second clock of each run a differential charge on the held top plates (2 fF a side, 10 ns after the rise) brings the residue to the threshold of x4 (+2 cu) in the first run and of x2 (−2 cu) in the second; the charge is set clock by clock to the middle of the bracket between the residues that the comparator put below and above its threshold, until the bracket is 0.4 mV wide or clock 12 has decided. Every clock gives a C_V1 step, the sampled residue less the residue at CK2. The spacing is half the distance between the thresholds of x4 and x2, and the figure is the worse of the two signs of the mean step against four spacings. The testbench also prints the top plates' common mode less that of TP1 and TN1 at the decision (`cm_offset_mv`).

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

comp_sa's one tail switch (W 0.6, L 0.5) became two, W 0.42 and L 0.7, one for the residue pair and one for the reference pair. Each pair's tail resistance degenerates its own common mode, and no current moves between the pairs.

| corner or sample | x2, x4 threshold | spacing | step | top plates less taps | \|STF2 − 1\| |
|---|---|---|---|---|---|
| tt | −40.3, +40.5 mV | +0.98% | −0.13% | −5.0 mV | 1.10% |
| ss_cold | −39.1, +39.8 mV | −1.41% | −0.17% | −3.6 mV | 1.26% |
| ff_hot | −40.5, +40.5 mV | +1.22% | −0.14% | −7.2 mV | 1.34% |
| tt, mismatch sample 1 | −46.2, +42.0 mV | +10.18% | −0.22% | −9.9 mV | 9.45% |
| tt, mismatch sample 2 | x2 above −27.4 mV, x4 above +52 mV | | | −8.1 mV | no figure: the search window then ended 12 mV from each tap |

Without mismatch the row is met at the three corners. With mismatch the offsets of comp_sa move single thresholds by 2 to more than 12 mV against a 40 mV spacing, so the spacing, and with it STF2, moves by 10% and more. The search window was widened to 24 mV from each tap, so that such a sample gives a figure.

## Attempt 3: longer tails

With the two tails at W 0.42 and L 2, tt reads −40.3 and +40.4 mV, a spacing 0.97% wide and |STF2 − 1| of 1.09%: the degeneration had already taken out the common-mode term at L 0.7, and the longer tails change nothing that matters. The circuit keeps L 0.7, which decides faster.

## What is left

The row fails with mismatch because of comp_sa's offset, which the threshold spacing takes in full. A least-squares fit over all seven thresholds would only divide it by about five. Meeting the row needs comp_sa offsets near 1 mV: input pairs some 25 times larger in area, at the cost of their capacitance on the top plates, or an offset calibration. The row is listed in `signoff/pending` with these figures.
