# Design notes

Each entry is a design failure that was met while the circuits were built, with its cause and the fix. Figures are from schematic simulations of the kit's models.

## DAC switches to VREF did not conduct
The plan switched the far end of each Ru between VREF and VSS. The kit's pfet_01v8 has a threshold of about 1 V, so a PMOS passing 0.9 V carries a few nanoamperes at ss_cold, and an NMOS passing 0.9 V from a 1.62 V gate is off as well. The DAC element was changed to steer its two unit currents between the two first virtual grounds instead: one Ru hangs from VREF and one from VSS, and four NMOS switches near 0.45 V pick the side. The reference current is unchanged and still independent of the code.

## Delayed clocks fired out of order
The quantizer's delayed clocks were RC delays that discharged through the same resistor during the low half of CLK. With RC near 1 us the capacitors still held 0.3 to 0.5 V at the next rise, so the flash clock fired before the C_V1 enable. Each delay capacitor is now emptied by an NMOS while CLK is low, and the delays are 40, 160, 300 and 480 ns at tt, within 10% over the corners.

## TRACK had the polarity of CLK
An even number of inverters between CLK and TRACK made the top plates track while CLK was high. A single inverter from the buffered clock now drives TRACK.

## Code latches flipped the comparator latches
When a code latch opened on the CLK fall, its transmission gate joined the comparator's SR latch to the code latch's own feedback inverter, which was stronger and wrote the old code back into the comparator. Every code latch now has an input inverter, and its loop is closed by a weak long-channel inverter, so the input always wins.

## StrongARM decisions froze in the whole-modulator run
The comparators resolved in their own testbenches, which ran with a 0.05 ns maximum step, but in the whole modulator (10 to 20 ns steps) many decisions stayed at the metastable point for hundreds of nanoseconds and some came out wrong, even with 80 mV at the latch input. With trapezoidal integration an unstable mode grows by only a few percent a step once the step is much longer than the regeneration time constant, so a fast latch looks stable to the solver. The latch tail was made a weak W = 0.42 um, L = 8 um device and each latch output carries a 76 fF MIM load. A repeated-decision testbench with a 10 ns maximum step then resolved 0.5 mV correctly at tt, ss_cold and ff_hot. The decisions are slower (up to about 460 ns at ss_cold for 1 mV), so the 1.5-bit comparators now fire 80 ns after the rise, C_V1 switches at 700 ns and the flash fires at 900 ns. Everything is decided well before the codes are latched on the CLK fall, but later than the 1 us after the rise that the plan budgeted.

## Top plates lost 60 mV of common mode at the rise
The ELD group first went to VSS on both sides after the rise. The differential step was right, but the top-plate common mode fell by about 60 mV, away from the common mode of the ladder taps that the comparators compare against. The ELD bottom plates now go to the decoupled VCM instead, through tri-state drivers, and the top-plate common mode stays at 0.45 V.

## PMOS mirror units did not scale with width
A single pfet of W = 2, 4 or 8 um at the PB gate carried 1.3, 1.95 and 3.2 bias units, because narrow-width effects are strong at L = 2 um. Every bias unit is now its own W = 1 um, L = 2 um instance.

## Resistor parasitics doubled outside the sign-off set-up
Without the kit's ngspice compatibility mode (`ngbehavior=hsa`), ngspice ignores `m=0.5` on the lumped capacitors of res_high_po and doubles them, which moved the OTA phase margins by about 8 degrees. Every scratch run must load the same compatibility mode as the sign-off runs.

## Noise testbench railed at the operating point
Bleed resistors of 100 GOhm across the integrators amplify any picoampere imbalance about 10^10 times. The noise and stability testbenches add a servo that trims the input DC until y is centred. Its pole is far below the band, so it takes no part in the AC figures.

## Integrated input noise read 12% high
With 20 points a decade, the steep loop gain distorted ngspice's integrated noise. The testbench integrates the input-referred spectrum by trapezoids on 200 points a decade instead.

## CMFB lost its gain at full swing
A two-pair CMFB in weak inversion saturated beyond about 60 mV a side and lost common-mode gain at 0.25 V. Each OTA now senses its output common mode with a 3 MOhm Ru and a parallel MIM on each side, feeding one PMOS pair with VCM on a gate.

## NMOS loads were as noisy as the input pair
Undegenerated loads brought OTA1's thermal noise to 3.7 uVrms at its own input. Loads long enough to fix this put a sub-megahertz pole in the CMFB loop, so the loads are short devices with 1.3 MOhm degeneration (1 MOhm in OTA2), and the input pair is 100 um2 for flicker noise.

## OTA2 had 25 degrees of phase margin
The pole of R2 and Rz at the second virtual ground sat near crossover. A nulling resistor of about 250 kOhm adds a left-half-plane zero, and a shorter, wider input pair reduces the gate load.

## comp_pre thresholds moved with the corner
A threshold pair of another geometry than the residue pair put the 80 mV threshold anywhere from 72 to 103 mV, because the slope factor in weak inversion and the tail headroom at ss_cold differed. Identical pairs on separate 0.25 uA tails hold it within 79.7 to 80.3 mV.

## Latch offset reached the input at ff_hot
With a strong tail the latch PMOS mismatch reached the comp_sa input at 0.62 of its value. A weak tail keeps the input pair near weak inversion and cut that share to 0.25.

## Leakage of minimum-length PMOS
Minimum-length PMOS in the SR latches and clock inverters leaked 75 nA each at ff_hot. They are L = 0.3 um now.

## Flash gain error from kickback
Each input pair that switches on pulls its gates by about 0.28% of the differential input, so the residue shrinks by about 2% before the decision. Tap capacitors of about 2/7 of a top plate make the references shrink by the same amount.

## Preamplifier loads
Diode-connected NMOS loads would have put the StrongARM's PMOS inputs at 0.7 to 0.9 V, where they barely conduct at ss_cold. Resistor loads keep that node near 0.25 V.

## STF2 testbench skipped the C_V1 step in one mismatch sample
With the loop output held at 10 cu, the ELD step left the residue only 1.2 cu past the 1.5-bit threshold, and one ss_cold mismatch sample's comparator offset kept V1 at zero, so the testbench measured no step. In the loop this is harmless, because the flash covers +-8 cu, but the testbench needs the step. It now holds the loop output at +-14 cu, 4.6 cu past the threshold.

## VCM sagged when C_V1 switched
At ff_hot one mismatch sample of the stf2 testbench measured D1eff 13% low. When C_V1 left its neutral level, VCM fell by up to 100 mV and recovered through the ladder's 400 kOhm source resistance over about 300 ns, so the neutral level and the flash taps moved under the residue. Two changes fixed it: the C_V1 drive now waits for V1ENB through one more inverter, so the neutral switches open before the drive switches close, and VCM carries a 3.3 pF MIM reservoir in the ladder. The worst stf2 sample is now 1.27% (ff_hot).
