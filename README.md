# nap-sturdy

nap-sturdy is a microwatt delta-sigma ADC core for rail and current-sense telemetry on SKY130. It is a second-order continuous-time sturdy MASH modulator clocked at 256 kHz for a 2 kHz band (OSR 64). An active-RC loop filter drives a 1.5-bit quantizer, a capacitor array takes that quantizer's residue by charge redistribution, and a zeroth-order 3-bit flash quantizes the residue. Both codes return in parallel through fifteen equal res_high_po DAC elements, so the loop feeds back the combined code c = 8 V1 + V2 and the cancellation of the first-stage error rests on a capacitor ratio instead of on RC. A SystemVerilog sinc3 decimator by 32 is planned to follow the modulator.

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

Every figure below is from the schematic (transistor level, estimated wire loads) in the `signoff run` of CI at the corners named. The worst case over the corners, inputs and mismatch samples of the row is given.

| row | limit | result | where | state |
|---|---|---|---|---|
| function_typ, track error of the whole modulator | 1% FS | 0.49% FS | tt | met |
| function_corners | 1% FS | 0.49% FS (0.21 at ss_cold, 0.29 at ff_hot) | tt | met |
| dc_code, DC code error after 100 clocks from reset | 1% FS | 0.21% FS | tt, -0.7 of half FS | met |
| power, analog with reference current | 40 uW | 25.14 uW | tt, 1.8 V, 27 C | met |
| power_stretch | 25 uW | 25.14 uW | tt | missed (stretch) |
| noise, input-referred 10 Hz to 2 kHz, .noise estimate | 70 uVrms | 15.0 uVrms | ss_cold process and supply, 27 C | met |
| stf2_error, with ten mismatch samples | 2% | 1.27% | ff_hot | met on the schematic, extracted core not drawn |
| stability_ota1, phase margin | 45 deg | 76.3 deg | ff_hot | met |
| stability_ota2 | 45 deg | 55.6 deg | ff_hot | met |
| stability_cm1 | 45 deg | 65.2 deg | ff_hot | met |
| stability_cm2 | 45 deg | 87.5 deg | ff_hot | met |
| startup, bias within 5% after the supply ramp | 50 us | 0.60 us | ss_cold, 1 us ramp | met |
| sndr, sndr_stretch, model_agreement | 68 dB, 74 dB, 0.5% FS | not measured | | the model is not built yet |
| logic and flow rows | | not measured | | the decimator is not built yet |

OTA1's own input noise is 6.98 uVrms at worst (its own flicker and thermal limits are 25 and 2 uVrms), and the poly resistors' .noise output is within 0.003% of 4kTR.

Noise is a `.noise` estimate of the loop filter with the DACs quiescent, because ngspice has no periodic noise analysis and its devices are silent in transient. Every row of the specification that is not met yet is listed, with its reason, in `signoff/pending`.

## Getting started

On a fresh machine, install the packages and run every check with:

```
bash .ci/run
```

It installs what the build needs (libopenblas-dev, and numpy, scipy, pytest and pydsm from PyPI), builds the netlists from the schematics (`make`), runs the unit tests (`make test`) and then `signoff run` on every configuration in `signoff/`. To run the whole modulator at the typical corner and print V1, V2 and the combined code clock by clock:

```
make typ
```

The project needs the `signoff` command, the project's sign-off tool, besides ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`. Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 0.9 V reference |
| INP, INN | input | common mode 0.45 V, full scale +-0.9 V differential |
| CLK | input | 256 kHz, 50% duty |
| RST_N | input | low shorts the integrators and holds c = -1; release it just after a CLK fall |
| HI, LO, T[6:0] | output | codes, latched on the CLK fall |

One code unit (cu) is 60 mV differential at the input, so c = +-15 is +-0.9 V. The ideal DC code for an input of x half-FS is 15 x. The codes are valid from the second CLK fall after RST_N rises.

## Design

The loop coefficients come from `scripts/loop_synthesis.py`. It synthesises a second-order NTF with a peak gain of 1.5 (pydsm), maps it to the continuous-time loop with a half-period NRZ delay and the array's k0 path by impulse invariance, prints the component values, checks the loop in a behavioural simulation from 0.61 to 1.55 of nominal RC, and with `--check-netlist` holds the netlists to those values. The design follows A 76.6-dB-SNDR 50-MHz-BW 29.2-mW Multi-Bit CT Sturdy MASH With DAC Non-Linearity Tolerance, Sections II-A, II-D and IV-C.

| block | file | what it is |
|---|---|---|
| ota1, ota2 | xschem | Miller two-stage OTAs, PMOS input at 0.45 V, resistive common-mode sense |
| bias | xschem | beta multiplier with start-up, PB and NB in 0.25 uA units |
| comp_pre | xschem | preamplifier, StrongARM and SR latch of the 1.5-bit quantizer |
| comp_sa | xschem | StrongARM with two input pairs and SR latch, one per flash threshold |
| residue_array | xschem | MIM groups C_V1, ELD and remainder on one top plate a side, with their switches |
| quant_timing | xschem | delayed clocks, C_V1 gating, code latches and reset sequencing |
| ladder | xschem | 90 res_high_po units from VREF to VSS with decoupled taps |
| dac_unit | xschem | one DAC element: two Ru steered between the first virtual grounds |
| loop_filter, quantizer, flash, dac, modulator | spice | the levels above the leaves |

Design failures met on the way, with their causes and fixes, are in `doc/design_notes.md`. The design review of the plan is in `doc/design_review.rst`.

## Simulation cost

The whole modulator has 643 MOSFETs. Its runs are limited by the comparators: a StrongARM resolves correctly in ngspice only while the solver step stays near its regeneration time constant, so the whole-modulator testbenches run with a 10 ns maximum step (see the design notes). A dc run at tt, with three runs sharing the machine, took 5.2 s per clock. In the CI `signoff run`, with eight runs on eight cores, each dc run took 16 to 17 minutes for 103 clocks and each sine run 27 minutes for 259 clocks (6.3 s per clock). The whole `signoff run` took 46 minutes. This misses the target of 3 s per clock and 20 minutes for the longest run, so the sine testbench has `minutes = 60`.

![Sine run at tt](doc/sine_tt.png)

The picture shows the combined code, the input averaged over each DAC window, the sinc3/32 outputs and their error, from the CI `signoff run` at tt (schematic). It is made by `scripts/plot_sine.py` from that run's `sine.dat`.

## Testbenches

| bench | what it runs | figures |
|---|---|---|
| dc | whole modulator from reset, DC input, 100 clocks | code_error_pct, analog_uw, mean_v1, mean_v2, mean_c |
| sine | whole modulator from reset, 1 kHz at -3 dBFS, 256 clocks | track_error_pct |
| stf2 | quantizer, array and flash, residue steps against the ladder | gain_error_pct |
| noise | .noise of the loop filter, DACs quiescent | input_uvrms, ota1_input_uvrms, ru_noise_ratio |
| stability | loop gain of both integrators and both common-mode loops | pm_ota1_deg, pm_ota2_deg, pm_cm1_deg, pm_cm2_deg |
| startup | bias on a supply ramp | settle_us |

The track error compares sinc3/32 of the code with sinc3/32 of the input averaged over each DAC pulse window, because c[n] follows the input at the centre of its own DAC pulse. The measurement code is in `scripts/measure.py` and is tested in `tests/`.
