Design review
=============

The plan was reviewed before any circuit was designed. The reviewers worked concrete cases through the plan (headroom, range, stability and start-up at the worst corner, the reset and clock sequences, and the CPU time of the longest run) and reported the faults that they could show. Each finding is listed below with the case that fails, its severity, the fix that was made and the test or run that now covers it. A later change of the architecture gets the same review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - OTA1's virtual ground sees Rin and Ru/15 in parallel, so its own noise and offset reach the input doubled. Built to 60 uVrms at its own input, OTA1 gives about 121 uVrms at the input against 70.
     - blocking
     - OTA1 limits are set at its own input (flicker 25 uVrms, thermal 2 uVrms, offset 1.8 mV), with input devices of 25 um2 or more and long NMOS loads. Its phase margin is taken with 0.8 pF on each virtual ground.
     - ``noise`` row, which also prints ``ota1_input_uvrms``; ``stability_ota1`` row
   * - R2
     - The noise testbench has no valid operating point. C1 and C2 are open at DC and the quiescent code is odd, so both OTAs rail at .op and .noise linearises a saturated circuit.
     - blocking
     - The input DC balances the quiescent code (c = -1), noiseless resistors across C1 and C2 hold the operating point with a pole below 1 Hz, and the testbench prints no noise figure unless both OTA outputs sit within VCM +-50 mV.
     - operating-point check of the ``noise`` testbench
   * - R3
     - Without a reset the dc testbench starts with wound-up integrators. At -0.7 of half FS the loop needs 48 clocks and the mean of clocks 37 to 100 is off by 4.5% FS.
     - serious
     - RST_N shorts C1 and C2 through kit switches and holds the codes at c = -1. The testbench releases it just after a CLK fall. The code latches leave reset on the next rise, so the first decision is latched on the fall after it.
     - ``dc_code`` at -0.7, 0 and +0.7 at every corner
   * - R4
     - c[n] follows the input at (n+1) Ts, the centre of its DAC pulse. A reference sampled on the CLK rise is one clock out of step and reads about 0.8% FS at 1 kHz, about 1.2% FS with the DC terms.
     - serious
     - The reference is sinc3/32 of the input averaged over each DAC pulse window.
     - known-answer tests of the sine measurement, with the sinc3 outputs taken at every clock: aligned it reads 0.002% FS, shifted by one clock either way 0.80% FS (the sinc3 filter passes 0.925 of a 1 kHz sine, so the unfiltered 0.87% shrinks); ``function_typ`` and ``function_corners``
   * - R5
     - The model sees 0.61 to 1.55 of nominal RC. An NTF with a peak of 2.0 reaches 15.7 at 0.63, and a pure (1 - z^-1)^2 NTF is unstable below 0.71.
     - serious
     - The NTF has a peak gain of 1.5. The loop synthesis script checks the loop stable, in range and above 68 dB SQNR from 0.61 to 1.55 of nominal RC.
     - loop synthesis script and its tests; ``sndr`` row, whose model runs at RC x 0.8, 1.0 and 1.2 of each corner's own RC (68.8 dB at worst, ss_cold at RC x 1.2)
   * - R6
     - With +-0.3 V swings the NMOS output devices keep 0.15 V at nominal RC, and at ff_hot OTA1 enters triode.
     - serious
     - Swings are scaled to VCM +-0.25 V per side at 0.61 of nominal RC (about +-0.15 V at nominal), with 1 cu = 20 mV at y.
     - loop synthesis script (swing check per RC scale); ``dc_code`` and ``function_corners`` at ff_hot
   * - R7
     - STF2 scales with 1/(1 + C_par/C_total). At 1 pF per side with 55 to 120 fF of C_par the error reaches 2.3 to 3.4%.
     - serious
     - C_total is 2.2 pF per side, the comparator inputs are near minimum, and a trim unit centres C_V1 on C_par. The ladder units are W = 1.41 um, L = 90 um. The extracted wiring adds about 58 fF a side, above the 45 fF that the sizing assumes.
     - ``stf2_error`` on the extracted array and comp_pre at three corners with ten samples; ``core_stf2``
   * - R8
     - DAC units at a sigma of 0.1% miss 68 dB in about one seed set in four, and units written with m share one mismatch draw.
     - serious
     - Each Ru is W = 0.35 um, L = 3010 um (1050 um2, 0.05% for a differential unit) and is its own instance.
     - ``sndr`` row with three samples, whose block simulations draw each DAC element's own mismatch (element spread 0.04 to 0.05%)
   * - R9
     - About 1,200 MOSFETs at about 5 s per clock need 420 core-minutes for the sign-off run and 33 minutes for one sine run at ss_cold.
     - blocking
     - The per-clock cost was measured first and is recorded in the README. The dc testbench serves dc_code, power and model_agreement from the same runs, and the sine runs 222 DAC windows from reset (R41).
     - run times in the README; CI time
   * - R10
     - Kind models runs no DRC, LVS or extraction, so the drawn core would never be checked.
     - serious
     - The drawn core has its own configuration of kind analog, with the row core_stf2 on the core alone.
     - ``signoff/core.toml`` with DRC, LVS and extraction; the ``open_array_unit`` fault through LVS
   * - R11
     - OTA2 at 2 uA slews for 0.5 us of the 1.95 us tracking phase, and the ladder and VCM divider were counted once, so power reaches 26 to 27 uW.
     - minor
     - OTA2 runs at 4 uA, the ladder at 0.5 uA, and the C_V1 neutral level comes from the decoupled ladder centre.
     - ``power`` and ``power_stretch`` rows

Review of the first transistor landing
--------------------------------------

The landed circuits were read device by device, and short block testbenches and whole-modulator dc runs were made at inputs and corners that the sign-off had not run. Each finding is listed with the case as it was measured.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - With trapezoidal integration and a 10 ns step bound, latched code bits changed state in the middle of a clock period in 4 to 24 of 99 clocks of every dc run. The dc measurement read the codes before the rise and never saw it, but the DAC did.
     - blocking
     - The dc, sine and overload measurements void a run in which any latched bit crosses its logic threshold later than 20 ns after the CLK fall that opens its DAC window, and print the count as ``code_flips``. The solver settings (trapezoidal, 40 ns bound, KLU, and a step guard that follows the quantizer's own phases, with breakpoints through the phase sequence and over each comparator decision and phase edge) were chosen by comparing dc runs with the same clocks at a 1 ns bound: 30 clocks at tt and ff_hot (no code differs at tt; at ff_hot ten codes exchange +9 and +11 between nearby windows, and the running sum stays within 2 cu). Fixed breakpoint windows, the earlier setting, left the V1EN edge to a 10 ns step, and the ringing after it set three flash latches in the dc run at tt and 0.0; the guard removed it.
     - known-answer tests of the window check (a flip in either direction, early and late in a window, inside and outside the 20 ns guard); the ``solver`` testbench (run at tt and ff_hot); ``dc_code`` and function rows
   * - R13
     - The StrongARMs were slowed for the solver (tail W 0.42 L 8, 76 fF on each latch output). At ss_cold decisions took 240 to 726 ns, and the 18 loads cost about 0.7 uW.
     - serious
     - comp_pre and comp_sa are fast StrongARMs again, with no load that serves only the solver.
     - ``decision`` testbench at tt, ss_cold and ff_hot: no decision differs between the production settings and a 50 ps bound for +-10 uV, +-100 uV and +-1 mV (extracted comp_pre, schematic comp_sa; slowest 17.5 ns at tt, 41.9 ns at ss_cold and 10.7 ns at ff_hot). The drawn comp_pre decides +1 at -10 uV and -100 uV at every corner, and at -1 mV at tt and ff_hot, at both settings alike, an offset above 1 mV (see the design notes). With the schematic comp_pre and the former guard every sign was right.
   * - R14
     - At ss_cold a 1 mV flash decision ended about 1.71 us after the CLK rise, 50 ns before the fall of a 45% duty clock.
     - serious
     - The quantizer delays were shortened. The last decision ends 0.48 us after the rise at tt and 0.66 us at ss_cold.
     - ``decision_margin`` row of the project's own configuration (at least 0.5 us at every corner), from the ``timing`` testbench with a 45% duty clock
   * - R15
     - The startup testbench compared the bias current with its own final value, so a bias that never started (18 pA) still passed, and nothing showed a restart after the supply dipped.
     - serious
     - settle_us is printed only when the final current lies within 0.5 to 2 uA and PB and NB within their windows, the start-up device's steady current is printed and held at 1 nA, and a dip of VDD to 0.5 V for 10 us follows the ramp. The one-shot start-up restarts after the dip, so it was kept.
     - ``startup`` row; known-answer decks of the settle rule
   * - R16
     - stf2 drove y from an ideal source through 1 kOhm, and stability took VCM from an ideal source, although VCM is the ladder centre. Margins were taken only near balance.
     - serious
     - stf2 drives y from OTA2 with R2, C2 and Rz. stability takes VCM from the ladder and reports the worst of balance and +-0.25 V per side, with OTA1's offset and A0 at the swing.
     - ``stf2_error`` and stability rows
   * - R17
     - The common-mode margins came from T = h/(1 - h), which holds only with an ideal CMFB tail.
     - serious
     - Each common-mode loop is broken in its CMFB sense path by a Tian probe, in copies of the OTA netlists that the build makes from the schematics.
     - ``stability_cm1`` and ``stability_cm2``; the ``cmfb_sense`` fault
   * - R18
     - The measurements written in ngspice control blocks had no tests.
     - serious
     - Each measurement is an include that the testbench and its known-answer decks in ``tests/cases`` share.
     - ``tests/test_benches.py``, ``tests/test_quantizer_benches.py``, ``tests/test_core.py``
   * - R19
     - On the CLK fall, C_V1's neutral switch closed about 60 ps before its drive opened at ff_hot.
     - minor
     - The neutral switch is gated by the drive state, so it breaks before the drive makes on both edges.
     - ``switching`` testbench; ``stf2_error`` at three corners
   * - R20
     - quant_timing had 80 and residue_array 38 minimum-length PMOS, which leak about 75 nA each at ff_hot.
     - minor
     - Every PMOS of quant_timing is L = 0.3 um. The array's PMOS sit with their sources at VREF and gates at VDD, 0.9 V past off, so they were kept.
     - ``switching`` testbench at ff_hot: idle current of quant_timing 1599 nA before and 2.0 nA after, array 0.3 nA
   * - R21
     - dc_post accepted a run that stopped after 64 of its 99 windows.
     - minor
     - dc_post requires all 99 windows.
     - truncated-run test of the dc measurement
   * - R22
     - An input beyond full scale rails both integrators, and the code takes tens of clocks to settle after it returns.
     - minor
     - The ``overload`` testbench runs 50 clocks at 1.2 of half FS, then 80 at 0.5, and prints the clocks until every later 8-clock mean of the code lies within 1 cu of its ideal value.
     - ``overload`` testbench and its known-answer tests; recovery in 29 clocks at tt, 35 at ss_cold and 23 at ff_hot (README and datasheet); the model's recovery from its rails in ``tests/test_model.py`` (up to 25 clocks, listed in ``signoff/pending``)
   * - R23
     - A whole-modulator clock took 5.2 to 9.5 s against 3 s, the sine run 27 minutes and CI 46 minutes.
     - serious
     - Only the nodes that are read are saved, and the solver bound is placed only where decisions need it. The step guard, a 40 ns bound and the KLU matrix solver bring a clock to about 800 time points. The target is still missed: a clock takes about 24 s with other runs sharing the machine, the longest sign-off run (dc at ss_cold) 69 minutes and CI 83 minutes.
     - time per clock in the README; attempts recorded; ``speed`` in ``signoff/pending``

Review of the corners, core, model and decimator landings
---------------------------------------------------------

The landed circuits, testbenches, model, decimator and flow were read, short testbenches and the model were run at tt and ss_cold, the planted faults were applied to copies, and whole-modulator dc runs were made at inputs and corners that the sign-off had not run. The findings that the solver and the sine run concern are listed here, each with the case as it was measured.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - The function rows, met in the first sign-off, had left it with the sine testbench, because a clock cost 17 to 40 s (814 time points, 60% of them in the step guard's windows, where every breakpoint cut the next step to a tenth and the order to one, and the XSPICE oscillator forced trtol to 1).
     - blocking
     - The guard's oscillator and bridge were replaced by a Verilog-A device that bounds the step from the window level with ``$bound_step`` (``benches/step_bound.va``, compiled by OpenVAF in ``make``). It sets no breakpoint and is no XSPICE device, so trtol is set by the testbench (2). The step is 0.2 ns only while a latch regenerates and 0.5 ns while it integrates, and 80 ns outside the windows, so a clock takes about 450 time points at tt and 555 at ss_cold. The sine testbench is back in the sign-off at tt, ss_cold and ff_hot; in the sign-off run on commit d29ed7d it met function_typ (0.161% FS) and function_corners (0.237% FS at ss_cold), and the run at ss_cold took 59 minutes of the 121.7 of the whole ``.ci/run``; the project's CI ran commit 5a1e33a in 98.4 minutes, with every sine run inside its time-out, so function_corners is met and its time-out is 70 minutes.
     - the ``decision`` testbench at three corners, the ``solver`` testbench at nine points (``doc/solver_settings.md``) ``function_typ`` and ``function_corners``; time per clock and CI time in the README
   * - R33
     - core_stf2 ran its ten samples at tt only, because its locked row named no corners.
     - serious
     - The locked row names tt, ss_cold and ff_hot.
     - ``core_stf2``
   * - R41
     - A sine run at ss_cold cost about 40 s a clock, so 259 clocks took 100 to 137 minutes, and a release at the trough compared only from 66 to 249 degrees past it, because the first sinc3 output is centred 47 clocks in.
     - serious
     - The tone's trough falls 47 clocks after the first DAC window, so 222 windows compare from the trough to the crest, and the track error is taken at every clock (129 sinc3 outputs) in place of every 32nd. The sign-off runs one job a core. The sign-off starts its runs in the order of its rows, so the sine runs cannot be started first.
     - known-answer tests of the sine measurement (a shift of one clock either way still fails); ``function_typ`` and ``function_corners``; CI time in the README
   * - R43
     - A bound takes effect only from the step after the guard sees an inverter fall, so one 10 ns step could pass a CK2 edge, and a fast decision would then regenerate inside one step. The loop returns such an error on the next clock, so the code comparison, the window check and the decision testbench all miss it.
     - serious
     - Every whole-modulator run records the guard's window level and the four phases, counts the phase edges (ELD, CK1, V1EN, CK2) whose last time point before the edge was not yet at the fine level, prints ``late_windows`` and is void when it is not zero.
     - known-answer tests of the late-window count (each phase, a level just below and at the fine level); ``late_windows`` of every dc, sine, overload and solver run
   * - R44
     - The flash decided 6 to 11% off its taps: ELD overlap sagged VCM, and comp_sa's shared tail followed the pairs' common-mode difference.
     - serious
     - Non-overlapping ELD and ELDB. Still failing: 109% with mismatch, 6.3% without; comp_sa offsets decide.
     - ``stf2_error``
