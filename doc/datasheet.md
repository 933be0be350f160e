# nap-sturdy datasheet

nap-sturdy is a microwatt delta-sigma ADC for rail and current-sense telemetry on SKY130. It converts a differential input of up to +-0.9 V over a 2 kHz band and delivers 20-bit words at 8 kHz from about 24.5 uW. The modulator is a second-order continuous-time sturdy MASH clocked at 256 kHz (OSR 64). An active-RC loop filter drives a 1.5-bit quantizer, a capacitor array forms that quantizer's residue by charge redistribution, and a 3-bit flash quantizes the residue. Both codes return in parallel through fifteen equal res_high_po DAC elements, so the loop feeds back the combined code and the cancellation of the first-stage error rests on a capacitor ratio, not on RC. A sinc3 decimator by 32 in SystemVerilog follows the modulator.

You supply the 256 kHz clock, the 0.9 V reference and a reset. The analog part needs no trim and no calibration.

## Ports

| port | block | direction | description |
|---|---|---|---|
| VDD, VSS | modulator | supply | 1.62 to 1.98 V |
| VREF | modulator | input | 0.9 V reference, sinking about 2.9 uA that does not depend on the code |
| INP, INN | modulator | input | common mode 0.45 V, full scale +-0.9 V differential, 200 kOhm to a virtual ground on each side |
| CLK | both | input | 256 kHz, 50% duty (45% is tested) |
| RST_N | both | input | low shorts the integrators, holds the code at c = -1 and resets the decimator |
| HI, LO, T[6:0] | modulator to decimator | output | codes, latched on the CLK fall |
| DATA[19:0] | decimator | output | signed word, updated on the CLK fall that sets VALID |
| VALID | decimator | output | high for one CLK period in every 32 (8 kHz) |

## Operation

The residue array tracks the loop output while CLK is low and samples it on the rising edge. The two 1.5-bit comparators and then the flash decide within about 0.5 us of the rise at tt and 0.7 us at ss_cold, and the codes are latched on the falling edge, where the DAC elements switch. The combined code is c = 8 (HI - LO) + 2 popcount(T) - 7, an odd number from -15 to +15, and c = +-15 stands for +-0.9 V. In element terms c = 2 x popcount(fifteen element bits) - 15, where the elements are HI four times, !LO four times and T[6:0] once each. A flash bubble is therefore fed back and counted alike, and costs no accuracy.

Release RST_N just after a CLK fall. The integrators start at once, and the first code after reset is latched on the next fall. The decimator synchronises the release of RST_N to its own clock in two stages and starts integrating on the third fall after RST_N rises.

The decimator takes c on every CLK fall, which is the code latched at the fall before, integrates it three times and differences the result three times at 8 kHz. Its DC gain is 32^3, so a DC input of x half full scales (x = Vin / 0.9 V) reads DATA = 491520 x, and DATA spans +-491520 of the +-524288 that 20 bits hold. The first three words after reset carry the filter's start-up and should be discarded. The sinc3 response has its nulls at multiples of 8 kHz and falls by 0.67 dB at 1 kHz and 2.73 dB at the 2 kHz band edge. Compensate the droop in the next filter stage if you need a flat band.

## Specification

The table holds every row of the specification, with the worst case over its corners, inputs, RC scales and mismatch samples. The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). The source is the model (SystemVerilog real-number model with block parameters simulated at the same corner and mismatch sample), the schematic (transistors with estimated wire loads) or extracted (the drawn residue array and comp_pre from their layouts, every other block from its schematic). Every figure below comes from one run, the `signoff run` of a fresh-clone `.ci/run` on commit 8967c26, the circuits, testbenches and solver settings of this release, unless the row names another. Its solver settings are those of the solver settings document.

| row | limit | result | margin | worst case | source |
|---|---|---|---|---|---|
| stf2_error, \|STF2 - 1\| against the flash's own thresholds, with mismatch | at most 2% | 109.0% (4.1 to 109.0% over 30 runs; 3.3 to 6.3% without mismatch) | failing by 107.0% | ss_cold, sample 1 | extracted core (stf2 testbench, y from OTA2, flash thresholds on the top plates) |
| dc_code, code after 100 clocks at -0.7, 0 and +0.7 of half FS | at most 1% FS | 0.00% FS | 1.00% FS | every run | extracted |
| noise, 10 Hz to 2 kHz at 27 and 105 C | at most 70 uVrms | 15.0 uVrms | 55.0 uVrms | ss_cold, 27 C | schematic, .noise estimate |
| power at 1.8 V and 27 C | at most 40 uW | 24.54 uW | 15.46 uW | tt, +0.7 | extracted |
| sndr at -3 dBFS and 1 kHz, RC x 0.8, 1.0 and 1.2, three samples | at least 68 dB | 69.08 dB | 1.08 dB | ss_cold, RC x 1.2, sample 3 | model |
| model_agreement, model against transistors on the dc_code runs | at most 0.5% FS | 0.00% FS | 0.50% FS | every run | model and extracted |
| sndr_stretch | at least 74 dB | 69.08 dB | missed by 4.92 dB | ss_cold, RC x 1.2, sample 3 | model (stretch) |
| power_stretch | at most 25 uW | 24.54 uW | 0.46 uW | tt, +0.7 | extracted (stretch) |
| function_typ, sine run, sinc3 of the code against sinc3 of the input | at most 1% FS | 0.153% FS | 0.85% FS | tt | extracted |
| function_corners | at most 1% FS | 0.220% FS | 0.78% FS | ss_cold | extracted |
| stability_ota1, phase margin | at least 45 deg | 75.4 deg | 30.4 deg | ff_hot | schematic |
| stability_ota2 | at least 45 deg | 55.6 deg | 10.6 deg | ff_hot | schematic |
| stability_cm1, OTA1 common-mode loops | at least 45 deg | 61.3 deg | 16.3 deg | ss_cold | schematic |
| stability_cm2, OTA2 common-mode loops | at least 45 deg | 81.8 deg | 36.8 deg | ff_hot | schematic |
| startup, bias within 5% after 1 us and 1 ms ramps | at most 50 us | 0.64 us | 49.4 us | ss_cold, 1 us ramp | schematic |
| logic_bench, decimator against its reference | 0 failures | 0 | | Verilator and Icarus | RTL around the model |
| logic_reset, unknown outputs after reset | 0 | 0 | | Icarus | RTL |
| flow_routing, detailed-routing violations | 0 | 0 | | stock flow, sky130hd | routed layout |
| flow_setup_slow, with a 5% derate | at least 0 ns | 3870.0 ns | 3870.0 ns | ss, 1.60 V, -40 C | routed layout |
| flow_hold_slow | at least 0 ns | 0.118 ns | 0.118 ns | ss, 1.60 V, -40 C | routed layout |
| flow_setup_fast | at least 0 ns | 3882.3 ns | 3882.3 ns | ff, 1.95 V, 100 C | routed layout |
| flow_hold_fast | at least 0 ns | 0.091 ns | 0.091 ns | ff, 1.95 V, 100 C | routed layout |
| decision_margin (project row), last decision to a 45% duty CLK fall | at least 0.5 us | 1.104 us | 0.604 us | ss_cold | extracted |

The hold slack of the decimator is thin at both corners. Its worst path is the removal check from the reset synchroniser to the other registers' reset pins, which the flow's hold repair does not improve.

The model's SNDR over the 27 runs of its row spans 69.1 to 87.1 dB, 81.1 dB for sample 1 at tt and nominal RC. The mismatch samples spread it more than the corners or the RC scale do, because each sample draws its own comparator offsets and DAC element weights.

## Power

Power at tt (1.8 V, 27 C) by block, with the reference current counted at VDD. The figures come from the design testbench `benches/power.sp` (`signoff sim benches/design.toml power --corner tt` on commit 8967c26, schematic with the extracted array and comp_pre, DC input 0, averaged over clocks 10 to 20). Their sum, 24.43 uW, equals the dc testbench's 24.43 uW at the same input in the sign-off run.

| block | uW |
|---|---|
| OTA1 | 7.07 |
| OTA2 | 7.09 |
| DAC elements (VREF) | 4.05 |
| two comp_pre | 2.03 |
| bias with start-up | 1.78 |
| quant_timing, with the switch drive of the DAC and the array | 1.12 |
| ladder (VREF) | 0.86 |
| seven comp_sa | 0.25 |
| residue array (VREF) | 0.19 |
| total | 24.43 |

## Noise

Input-referred noise from 10 Hz to 2 kHz by contributor, from the design testbench `benches/noise_split.sp` at tt (`signoff sim benches/design.toml noise_split --corner tt`, and `--at temp=105`). It is a `.noise` estimate of the loop filter with the DACs quiescent and the operating point held at balance, because ngspice has no periodic noise analysis. The contributors add in power to the total.

| contributor | 27 C (uVrms) | 105 C (uVrms) |
|---|---|---|
| OTA1 flicker | 13.36 | 12.61 |
| OTA1 thermal | 3.15 | 3.57 |
| DAC elements | 3.64 | 4.18 |
| input resistors Rin | 3.63 | 4.16 |
| OTA2, R2 and Rz | 0.55 | 0.63 |
| bias and reset switches | below 0.001 | below 0.001 |
| total | 14.67 | 14.38 |

OTA1's flicker noise dominates. It is set by the area of OTA1's PMOS input pair and would be the first thing to enlarge for a lower noise floor.

## Overload

An input beyond full scale drives the code to +-15 and the integrators towards their rails. After 50 clocks at 1.2 of half full scale, the input steps to 0.5, and the code settles (every later 8-clock mean within 1 cu of its ideal value) within 29 clocks at tt, 35 at ss_cold and 23 at ff_hot (`make overload`, schematic with the extracted array and comp_pre, on commit 7653264 at tt and ff_hot and 7c04ee5 at ss_cold). The code holds +15 for some 21 to 25 clocks after the step, then undershoots before it settles, so discard about 40 clocks (5 decimated words at 8 kHz) after an overload. Started with each integrator at a rail, the model brings both integrator outputs back within their normal swing in 13 to 25 clocks.

## Integration

- Drive INP and INN from a source that holds 0.45 V common mode. Each input sees 200 kOhm to a virtual ground, and the loop's DAC current returns through the same node, so a source impedance adds gain error in proportion to it (0.05% for 100 Ohm, 1% for 2 kOhm). The testbenches drive the inputs through 100 Ohm.
- VREF must hold 0.9 V within the accuracy that you need, because full scale is VREF. Its load current is about 2.9 uA (DAC elements, ladder and array) and does not depend on the code. Decouple it at the macro.
- CLK runs at 50% duty, and 45% is tested. The comparators need 0.7 us after the rise at ss_cold, and with a 45% duty clock the timing testbench leaves at least 1.1 us between the last decision and the fall.
- Release RST_N just after a CLK fall, and keep it low for at least three clocks at power-up, so that the bias has started and the integrators are shorted.
- Connect HI, LO and T[6:0] to the decimator on the shortest route. The decimator samples them on the CLK fall that follows the one that latched them, so their delay need only be shorter than a clock period. The flow constrains them to 2 to 20 ns after the fall.
- Run the decimator from the same CLK. It is a small block of sky130hd standard cells (about 47% utilisation in the stock flow) and has no other clock.
- Only the residue array and comp_pre are drawn. The other blocks exist as schematics, and the wiring between the core cells is estimated in `spice/quantizer.spice`.

To run the model yourself, `make model` simulates the blocks at tt and prints every parameter with the SNDR. `model/run_model.py PARAMETERS --clocks N --dc X` runs the model on a parameter file from any model or dc run folder.

## Plots

Each plot is made by a committed script from a named run.

The model's output spectrum at tt, mismatch sample 1, RC nominal, -3 dBFS at 1 kHz. It comes from `scripts/plot_model.py spectrum` on the codes of that run of the model testbench in the sign-off run named above.

![Model output spectrum](model_spectrum.png)

SNDR against input level from the model, with the block parameters of that same run (`scripts/plot_model.py levels`). The dips at -20 and -12 dBFS (59.7 and 56.4 dB) come from the flash comparator offsets of this mismatch sample (see the design notes). With the flash thresholds at their ladder values, those levels read 69.5 and 69.2 dB.

![Model SNDR against level](model_sndr_level.png)

STF2 error over the sign-off corners and ten mismatch samples each, against the flash's own thresholds, extracted core, on a logarithmic scale with the limit of 2% dashed (`scripts/plot_model.py stf2` on `spec/values.csv` of the sign-off run named above). Every sample fails.

![STF2 over corners and samples](stf2_corners.png)

The whole modulator on transistors with a 1 kHz sine at -3 dBFS at tt: the sinc3-decimated code against the same filter on the input, at every clock from the tone's trough to its crest (the sign-off run named above, schematic with the extracted array and comp_pre, `scripts/plot_sine.py`). The worst output differs by 0.153% FS.

![Sine run on transistors](sine_tt.png)

The drawn core, residue array and both comp_pre (`layout/core.tcl`, `scripts/plot_layout.py`).

![Drawn core](core_layout.png)

## Open items

These are listed in `signoff/pending`, and no release is cut while a binding one stands.

- stf2_error is not met: |STF2 - 1| reads up to 109.0% with mismatch (ss_cold, sample 1) and 3.3 to 6.3% without. comp_sa's offsets put the flash thresholds up to 42 mV off their taps, and its threshold follows the common-mode difference of its two pairs; the row needs offsets near 1 mV.
- The whole-modulator mismatch runs (`make mc`) have not been run.
- A whole-modulator clock takes about 450 time points at tt (about 14 s with the machine full) against a target of 3 s.
- At the crossed corner fs_cold, the comp_pre decision at -1 mV, which lies close to that comparator's own threshold there, differs between the present solver settings and the 50 ps reference.
- The model takes up to 25 clocks to recover from its integrator rails, against 20.
- The planted fault of a DAC element drawn with a wrong length lowers the model's SNDR to 5.5 to 35.4 dB where the block simulations finish, but in 12 of its 27 runs they cannot hold the loop filter's operating point for the noise estimate, so the sign-off does not count it as caught.
