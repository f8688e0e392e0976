Design review
=============

The plan was reviewed before design by readers who had no part in it, working
concrete cases through it by hand, and a second reading of the plan and the
specification added four cases. This table keeps each failing case, its
severity, the fix taken and the bench or row that covers it, with the result of
the sign-off run named under `Results`_.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - A control pair fed vc/3 loses 37 to 52 mV of the 83 mV step to its own
       Vgs over temperature, so x falls to 0.505 at 85 C and both gain ends
       fail at slow.
     - serious
     - The V-to-I converter forces the control step across a degeneration
       rppd inside a local loop, so x is a resistor ratio.
     - ac (gain_min_control, gain_max_control) at every corner; loop
       (control_loop_stability). Result: gain_min_control open at every corner (7.65 dB at fast); gain_max_control open at slow (38.55 dB); control_loop_stability met, 68.5 deg worst.
   * - 2
     - A 10 kOhm vc source into a 300 kOhm divider cuts x to 0.50, and a mux at
       the divider input loads the ladder tap during calibration.
     - serious
     - Divider of 3.3 MOhm in rhigh, and the mux at the converter's gate between
       vc/3 and a tap that drives only a gate. The taps are centred on vc/3
       after the 10 kOhm source.
     - ac drives vc through 10 kOhm; the project row cal_gain_match holds the
       gain at vc = 0.8 V with calibrate high and low within 0.3 dB. Result: cal_gain_match met at typ (0.02 dB), open at slow, cold and fast (1.30 dB at cold).
   * - 3
     - A DAC full scale that follows IREF and the quad current, not vga1's gm,
       spans 15 to 18 mV at cold and fast.
     - serious
     - Full scale from a Gm-quad replica at the same VBG driven by a reference
       made as IREF times rppd.
     - offset bench, project row dac_span (20 mV or more, five samples). Result: dac_span met at every corner, 21.6 mV worst (cold sample 1).
   * - 4
     - With fixed PMOS sources the Gm quad's current change over vc moves the
       output common modes by up to 65 mV and the FGA gain by 1.7 dB.
     - serious
     - PMOS sources mirror a replica of the stage's Gm quad plus a fixed
       current.
     - ac prints each stage's output common mode; project rows cm_shift_vga1,
       cm_shift_vga2 and cm_shift_fga (the FGA load drop). Result: cm_shift_fga met (9.2 mV worst); cm_shift_vga1 open at fast (28.5 mV); cm_shift_vga2 open at every corner (45.3 mV at cold).
   * - 5
     - DC coupling holds each load quad at the next stage's overdrive, and vga1
       alone reaches 28 nV/rtHz.
     - serious
     - The load quad's common source sits on an rppd, and each PMOS source is
       degenerated.
     - noise at every corner (input_noise). Result: input_noise open: 16.9 nV/rtHz at typ (vga1 15.8, vga2 5.6, DAC 1.8, FGA 0.3), 23.3 at slow.
   * - 6
     - At maximum gain the load conductance is small against the drains at the
       output, which costs about 2.4 dB per stage.
     - serious
     - L of 2 um in quads and sources, and a cross-coupled pair that cancels
       about half of the drain conductance.
     - ac (gain_max_control, gain_range). Result: gain_max_control 41.96 dB at typ, 38.55 dB at slow; gain_range 35.1 dB at typ.
   * - 7
     - A pseudo-differential FGA gives 6 dB, and a fixed-current tailed pair
       drifts with temperature.
     - serious
     - Tailed FGA on a constant-gm bias, so gm R is a resistor ratio.
     - ac at every corner; gm_bias (gm_bias_startup). Result: gm_bias_startup met, 0 us at every corner (the bias is settled when the 10 us ramp ends).
   * - 8
     - The offset residual was sized at 41.5 dB while cold reaches 44.3 dB.
     - serious
     - Top gain held to 43.5 dB, DAC unit sigma 0.5 %, half-LSB rounding cell.
     - startup (offset_calibrated) at every corner with five samples. Result: offset_calibrated met on all samples at typ and fast, open at cold and slow (40.1 mV worst).
   * - 9
     - A por that only delays from IREF lets the search run at 0.95 V on a slow
       ramp.
     - moderate
     - The por releases above 1.0 V against the ladder, with hysteresis and
       IREF present, then after 2 us.
     - por block testbench (10 us and 100 us ramps, late IREF); the crossings
       outside CI are not run yet. Result: por block testbench at typ: trip 0.975 V, release 1.9 to 2.3 us later, late IREF 2.3 us; crossings open.
   * - 10
     - At 41 dB a 3 mV input offset clips the outputs, so the output read before
       calibration is the clip level.
     - moderate
     - The offset before calibration is the input offset from a DC sweep at
       code 128, times the gain.
     - offset (offset_uncalibrated). Result: offset_uncalibrated reported, 923 mV worst (fast sample 4).
   * - 11
     - One startup run takes 3 to 8 CPU minutes, and a planted fault on a
       startup row reruns twenty of them.
     - moderate
     - Faults aim at ac, noise, loop, logic and lvs; a startup run is budgeted
       at 4 CPU minutes.
     - CI time in the README. Result: CI took 8 minutes 53 seconds on 8 cores, and one startup run about 2.7 CPU minutes at typical; no fault is planted yet.
   * - 12
     - With coupled loads the stages' IM3 adds in phase to -39 dBc at minimum
       gain.
     - moderate
     - Decoupled loads, each stage's overdrive chosen for its swing.
     - im3 at every corner. Result: im3_min_gain and im3_max_gain met at every corner, -41.3 dBc worst (cold).
   * - 13
     - vga1's load current cannot carry the minimum-gain signal: at 270 mV peak
       the grounded quad's current rises by K v^2 and the load quad starves.
     - serious
     - The PMOS-source replica is driven by the live inputs and their shifted
       copies, and vga1's load current is about 200 uA.
     - vga block testbench (270 mV peak at x = -0.56, no collapse); im3
       (im3_min_gain). Result: im3_min_gain met at every corner, -41.3 dBc worst.
   * - 14
     - Amplifier noise corrupts single-shot decisions of the search, and
       transient simulation cannot show it.
     - moderate
     - Not taken yet. The logic has a vote count per bit, set to one.
     - Open in the list of open items. Result: open (calibration-decision-noise).
   * - 15
     - Nothing holds the input during calibration, and the user is not told to.
     - moderate
     - The pin table requires a zero differential input at the normal common
       mode from power-up until ready, including after a supply dip.
     - Pin table of the README and the datasheet. Result: in the pin table.
   * - 16
     - No row judges the +-20 mV correction range, and 1 mV of replica offset
       breaks a 21 mV span.
     - serious
     - Reference of 96 mV scaled in the mirror to a nominal span of 26 mV, so a
       replica offset of several mV still leaves 20 mV.
     - offset, project row dac_span at every corner with five samples. Result: dac_span met at every corner, 21.6 mV worst.

Results
-------

The results above are from one run of ``make check`` on a fresh clone, on the
schematic at the corners typ, slow, cold and fast, with five mismatch samples
on the rows that have them. The por figures come from its block testbench at
the typical corner.
