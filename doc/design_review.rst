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
     - known-answer tests of the sine measurement: aligned it reads 0.0015% FS, shifted by one clock either way 0.75% FS (the sinc3 filter passes 0.925 of a 1 kHz sine, so the unfiltered 0.87% shrinks); ``function_typ`` and ``function_corners``
   * - R5
     - The model sees 0.61 to 1.55 of nominal RC. An NTF with a peak of 2.0 reaches 15.7 at 0.63, and a pure (1 - z^-1)^2 NTF is unstable below 0.71.
     - serious
     - The NTF has a peak gain of 1.5. The loop synthesis script checks the loop stable, in range and above 68 dB SQNR from 0.61 to 1.55 of nominal RC.
     - loop synthesis script and its tests; ``sndr`` row once the model exists
   * - R6
     - With +-0.3 V swings the NMOS output devices keep 0.15 V at nominal RC, and at ff_hot OTA1 enters triode.
     - serious
     - Swings are scaled to VCM +-0.25 V per side at 0.61 of nominal RC (about +-0.15 V at nominal), with 1 cu = 20 mV at y.
     - loop synthesis script (swing check per RC scale); ``dc_code`` and ``function_corners`` at ff_hot
   * - R7
     - STF2 scales with 1/(1 + C_par/C_total). At 1 pF per side with 55 to 120 fF of C_par the error reaches 2.3 to 3.4%.
     - serious
     - C_total is 2.2 pF per side, C_par is held near 45 fF with near-minimum comparator inputs, and a trim unit centres C_V1 on C_par. The ladder units are W = 1.41 um, L = 90 um.
     - ``stf2_error`` on the schematic now, on the extracted core once it is drawn
   * - R8
     - DAC units at a sigma of 0.1% miss 68 dB in about one seed set in four, and units written with m share one mismatch draw.
     - serious
     - Each Ru is W = 0.35 um, L = 3010 um (1050 um2, 0.05% for a differential unit) and is its own instance.
     - ``sndr`` row with three samples once the model exists
   * - R9
     - About 1,200 MOSFETs at about 5 s per clock need 420 core-minutes for the sign-off run and 33 minutes for one sine run at ss_cold.
     - blocking
     - The per-clock cost was measured first and is recorded in the README. The dc testbench serves dc_code, power and model_agreement from the same runs, and the sine runs 256 clocks from reset.
     - run times in the README; CI time
   * - R10
     - Kind models runs no DRC, LVS or extraction, so the drawn core would never be checked.
     - serious
     - The drawn core gets its own configuration of kind analog, with one row on the core alone, when it is drawn.
     - the core's configuration (not drawn yet; listed as pending)
   * - R11
     - OTA2 at 2 uA slews for 0.5 us of the 1.95 us tracking phase, and the ladder and VCM divider were counted once, so power reaches 26 to 27 uW.
     - minor
     - OTA2 runs at 4 uA, the ladder at 0.5 uA, and the C_V1 neutral level comes from the decoupled ladder centre.
     - ``power`` and ``power_stretch`` rows
