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
       (control_loop_stability). Result: gain_min_control met at every corner (-0.33 dB worst, fast); gain_max_control missed at slow (38.70 dB); control_loop_stability met (phase margin 46.9 deg worst, fast).
   * - 2
     - A 10 kOhm vc source into a 300 kOhm divider cuts x to 0.50, and a mux at
       the divider input loads the ladder tap during calibration.
     - serious
     - Divider of 3.3 MOhm in rhigh, and the mux at the converter's gate between
       vc/3 and a tap that drives only a gate. The taps are centred on vc/3
       after the 10 kOhm source.
     - ac drives vc through 10 kOhm; the project row cal_gain_match holds the
       gain at vc = 0.8 V with calibrate high and low within 0.3 dB. Result: cal_gain_match, now held to 0.1 dB with the vc source at 10 kOhm and at 0 Ohm, met at every corner (0.070 dB worst, fast).
   * - 3
     - A DAC full scale that follows IREF and the quad current, not vga1's gm,
       spans 15 to 18 mV at cold and fast.
     - serious
     - Full scale from a Gm-quad replica at the same VBG driven by a reference
       made as IREF times rppd.
     - offset bench, project row dac_span (20 mV or more, five samples). Result: dac_span met at every corner on five samples (20.54 mV worst, cold sample 2).
   * - 4
     - With fixed PMOS sources the Gm quad's current change over vc moves the
       output common modes by up to 65 mV and the FGA gain by 1.7 dB.
     - serious
     - PMOS sources mirror a replica of the stage's Gm quad plus a fixed
       current.
     - ac prints each stage's output common mode; project rows cm_shift_vga1,
       cm_shift_vga2 and cm_shift_fga (the FGA load drop). Result: cm_shift_vga1 met (15.7 mV worst, cold), cm_shift_vga2 met (19.85 mV worst, slow), cm_shift_fga met (1.85 mV worst, slow).
   * - 5
     - DC coupling holds each load quad at the next stage's overdrive, and vga1
       alone reaches 28 nV/rtHz.
     - serious
     - The load quad's common source sits on an rppd, and each PMOS source is
       degenerated.
     - noise at every corner (input_noise). Result: input_noise 11.45 nV/rtHz at typ, missed at slow (16.30).
   * - 6
     - At maximum gain the load conductance is small against the drains at the
       output, which costs about 2.4 dB per stage.
     - serious
     - L of 2 um in quads and sources, and NMOS cascodes between each quad's
       drains and the stage output, so that the drains' conductance stays off
       the output node. No cross-coupled pair is used, because its strength
       moves with mismatch and corner.
     - ac (gain_max_control, gain_range). Result: gain_max_control 40.83 dB at typ, missed at slow (38.70 dB); gain_range 42.9 dB at typ.
   * - 7
     - A pseudo-differential FGA gives 6 dB, and a fixed-current tailed pair
       drifts with temperature.
     - serious
     - Tailed FGA on a constant-gm bias, so gm R is a resistor ratio.
     - ac at every corner; gm_bias (gm_bias_startup). Result: gm_bias_startup met at every corner on a 1 us supply ramp (0 us).
   * - 8
     - The offset residual was sized at 41.5 dB while cold reaches 44.3 dB.
     - serious
     - Top gain held to 43.5 dB, DAC unit sigma 0.5 %, half-LSB rounding cell.
     - startup (offset_calibrated) at every corner with five samples. Result: offset_calibrated met at every corner on five samples, 10.4 mV worst (typ sample 2), and calibration_cycles 99 at most.
   * - 9
     - A por that only delays from IREF lets the search run at 0.95 V on a slow
       ramp.
     - moderate
     - The por releases above 1.0 V against the ladder, with hysteresis and
       IREF present, then after 2 us.
     - por block testbench (10 us and 100 us ramps, late IREF); the crossings
       outside CI are not run yet. Result: por block testbench at the four corners (trip 1.00 to 1.01 V) and at the four crossings (0.99 to 1.02 V, doc/crossings.rst); the whole circuit calibrates on a 100 us ramp and with IREF 20 us late.
   * - 10
     - At 41 dB a 3 mV input offset clips the outputs, so the output read before
       calibration is the clip level.
     - moderate
     - The offset before calibration is the input offset from a DC sweep at
       code 128, times the gain.
     - offset (offset_uncalibrated). Result: offset_uncalibrated reported, 155 mV worst (fast sample 2).
   * - 11
     - One startup run takes 3 to 8 CPU minutes, and a planted fault on a
       startup row reruns twenty of them.
     - moderate
     - Faults aim at ac, noise, loop, logic and lvs; a startup run is budgeted
       at 4 CPU minutes.
     - CI time in the README. Result: the planted faults aim at ac, logic and lvs. .ci/run took 45 minutes on a fresh clone (commit 877b8a6), with each of the 24 extracted startup runs at about 7 CPU minutes, above the 4 budgeted.
   * - 12
     - With coupled loads the stages' IM3 adds in phase to -39 dBc at minimum
       gain.
     - moderate
     - Decoupled loads, each stage's overdrive chosen for its swing.
     - im3 at every corner. Result: im3_max_gain met at every corner (-57.4 dBc worst, cold); im3_min_gain missed at every corner (-26.5 dBc worst, cold).
   * - R1
     - vga1's load current cannot carry the minimum-gain signal: at 270 mV peak
       the grounded quad's current rises by K v^2 and the load quad starves.
     - serious
     - The PMOS-source replica is driven by the live inputs and their shifted
       copies, and vga1's load current is about 200 uA.
     - vga block testbench (270 mV peak at x = -0.56, no collapse); im3
       (im3_min_gain). Result: im3_min_gain missed at every corner (-26.5 dBc worst, cold); see finding 13 of the revision.
   * - R2
     - Amplifier noise corrupts single-shot decisions of the search, and
       transient simulation cannot show it.
     - moderate
     - Not taken yet. The logic has a vote count per bit, set to one.
     - Open in the list of open items. Result: nine votes a bit in offset_search; the noise bench prints the rms noise at the latch input from .noise (27 to 33 mV, 2.2 to 2.9 mV referred to the output).
   * - R3
     - Nothing holds the input during calibration, and the user is not told to.
     - moderate
     - The pin table requires a zero differential input at the normal common
       mode from power-up until ready, including after a supply dip.
     - Pin table of the README and the datasheet. Result: in the pin table.
   * - R4
     - No row judges the +-20 mV correction range, and 1 mV of replica offset
       breaks a 21 mV span.
     - serious
     - Reference of 96 mV scaled in the mirror to a nominal span of 26 mV, so a
       replica offset of several mV still leaves 20 mV.
     - offset, project row dac_span at every corner with five samples. Result: dac_span met (20.54 mV worst, cold sample 2); dac_span_max met (24.74 mV worst, slow sample 4).

Review of the revision after the first build
--------------------------------------------

The first build showed eps near 0.7, 23.3 nV/rtHz of input noise at slow and a
DAC span of 21.6 to 31.8 mV, so the plan moved to cascoded quads, a new noise
budget and a tighter offset budget. That revision was read again by a reader
who had no part in it, and these cases were fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 13
     - At vc = 0.3 V with the IM3 tones, vga1's upper Gm gates reach vcm +
       135 mV, and with vcm at 0.62 V the cascoded stack does not fit under
       1.08 V.
     - serious
     - vcm from a replica as Vt + 0.24 V, Gm drains at the gate peak less Vt
       plus 50 mV, output common mode 0.64 to 0.68 V.
     - im3_min_gain at slow and cold; headroom table in the design notes.
       Result: im3_min_gain missed at every corner (-26.5 dBc worst, cold); the headroom table in the design notes shows vga1's cascodes out of saturation at -20 C at minimum gain.
   * - 14
     - A Gm of 1.4 mS at slow costs about 1.02 mA in vga1 and 1.63 mA in all.
     - serious
     - vga1's effective Gm planned at 1.2 mS at slow, vga1 at 950 uA, the
       total at 1.5 mA, a noise table of 11.2 nV/rtHz at slow.
     - input_noise at every corner, supply_current. Result: input_noise missed at slow (16.30 nV/rtHz, 11.45 at typ); supply_current met, 1.574 mA at typ (startup bench).
   * - 15
     - A span of up to 31.8 mV gives a half LSB of 16.6 mV at 42.5 dB, and
       with the comparator offset and the noise of single decisions the
       residual reaches 25.7 mV.
     - serious
     - A row on the top of the span, a replica near 1/9 of vga1's quad driven
       near 67 mV, a 2 MHz pole ahead of the latch and a majority of nine
       comparisons per bit.
     - dac_span and dac_span_max at every corner with five samples; the noise
       bench prints the decision noise. Result: dac_span met (20.54 mV worst, cold sample 2); dac_span_max met (24.74 mV worst, slow sample 4); decision noise 27 to 33 mV rms at the latch input, 2.2 to 2.9 mV referred to the output.
   * - 16
     - A 10 kOhm vc source into the 3.3 MOhm divider moves the gain by
       0.27 dB against the calibration tap, and CI drove vc through one fixed
       source.
     - serious
     - A 16 MOhm vc/2 divider, the tap taken straight from IREF into an
       on-chip 40 kOhm, and the row run with the vc source at 10 kOhm and at
       0 Ohm.
     - cal_gain_match at 0.1 dB. Result: cal_gain_match met at every corner, 0.070 dB worst (fast).
   * - 17
     - At x = +-0.56 a stage spans 21.4 dB with eps, so the bottom cannot reach
       -1.0 dB with the top held to 42.5 dB.
     - moderate
     - x = +-0.57 and the gain table rebuilt with eps at both ends.
     - gain_min_control and gain_top_window at every corner. Result: gain_min_control met (-0.33 dB worst, fast, against the -1.0 dB planning bound, which fast misses); gain_top_window met (41.42 dB worst, fast); gain_max_control missed at slow (38.70 dB).

Review of the revision after the corners build
----------------------------------------------

The corners build met 26 of 31 rows with vga1 extracted and missed the top
gain, bandwidth and noise at slow and the minimum-gain IM3 at every corner.
The plan moved to bled quads with a common-mode loop in each stage, an upper
overdrive of 0.24 V or more in vga1 at cold, x near +-0.555 and a gain window
at each end of vc. That revision was read by a reader who had no part in it,
and these cases were fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 18
     - The tones are set at the output, so the FGA and buffer carry the same
       swing at minimum gain, and the -1.5 dB edge of the gain window puts
       119 mV a side at vga1's input. With two more terms at -52 dBc the
       in-phase sum is -39.5 dBc.
     - serious
     - IM3 budget at 119 mV with every term: vga1's quad -45 dBc, vga2 and
       the load quads -55 dBc, the FGA and buffer -57 dBc, -41.1 dBc in all.
     - im3_min_gain at every corner; the stage map in the design notes.
       Result: im3_min_gain met at typ (-45.8 dBc) and fast (-44.3 dBc) since vga2's rework, missed at slow (-31.9 dBc) and cold (-30.3 dBc), where the released vga1's cascodes leave saturation. The candidate vga1 reaches -44.3 dBc at cold alone but -27.8 dBc at fast (design notes).
   * - 19
     - eps widens the span of a stage, so the chain spans 43.9 dB at
       x = 0.57, more than the two gain windows allow, and an error of 0.01
       in the scale of x moves the span by 1 dB.
     - moderate
     - x near +-0.555 for a span of 42.3 dB, its scale held within 0.005,
       windows of 40.5 to 42.5 dB and -1.5 to -0.3 dB.
     - gain_min_control, gain_top_window and gain_min_floor at every corner.
       Result: x = +-0.555 in gain_control; gain_min_control met (-0.50 dB worst, fast); gain_top_window met (42.32 dB worst, fast); gain_min_floor met (-1.46 dB worst, slow) since vga2's gain no longer rises from 200 kHz to 2 MHz (design notes).
   * - 20
     - With a - VBG_max of 90 mV, vga1 needs about 15.5 fingers a device for
       1.1 mS at slow, and the quad alone then draws about 1.15 mA at
       vc = 0.3 V.
     - serious
     - An input common-mode tolerance of 25 mV (a - VBG_max of 65 mV), vga1's
       Gm at 1.0 mS at slow, and the supply judged at vc = 0.8 V as locked,
       with the current at vc = 0.3 V reported beside it.
     - supply_current and supply_current_min_gain at typ, input_cm_tolerance.
       Result: supply_current met, 1.466 mA at typ; supply_current_min_gain missed, 1.759 mA at vc = 0.3 V once settled, open; input_cm_tolerance met (0.39 dB at slow).
   * - 21
     - A mobility-tracking degeneration keeps the output sources' drop at its
       85 C value, so their noise at slow cannot fall, and holding their
       current at the minimum-gain level makes it worse (15.7 nV/rtHz in
       all).
     - serious
     - Most of each quad's current bled into its drains below the cascodes by
       sources with about 0.65 V of headroom, 0.4 V of it degeneration, that
       follow a replica of the quad. The output sources carry only the
       load's current and a margin.
     - input_noise at every corner, with the noise bench's shares.
       Result: built in vga2 only; input_noise missed at slow (17.66 nV/rtHz, vga1 15.47 and vga2 7.90 of it). In the candidate vga1 the bleed's degeneration reaches only 0.16 to 0.26 V at cold and 1.08 V, and vga1 alone gives 15.8 to 17.7 nV/rtHz at slow against 15.4 for the released stage (design notes).
   * - 22
     - At 85 C the Gm drains sit near 0.41 V and the output window is still
       about 20 mV wide, so the node table's 0.58 V lower edge left the
       cascodes 59 mV short.
     - moderate
     - With the bleed the cascodes' current is small, so the window is about
       0.61 to 0.77 V at 85 C and 0.62 to 0.76 V at -20 C, and each stage's
       common-mode loop takes its reference from a replica of the lower edge
       plus half the window.
     - headroom tables in the design notes at slow and cold with the tones;
       im3_min_gain; the common-mode loops' phase margins. Result: vga2's loop built, cm_loop_vga2 met (51.6 deg worst, fast). vga1's window is unchanged in this build; the candidate's loop gives 49 to 109 deg in its block testbench.

Cases found while building the model, the logic bench and the flow
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - M1
     - On a 100 us supply ramp the reset releases before the bench's clock
       starts, and offset_search, simulated, never leaves its unknown state,
       because its registers had been put in their reset state only by a clock
       edge during the reset.
     - serious
     - The state registers start in their reset state, and the outputs take
       theirs at the first clock edge.
     - startup bench with ramp = 100 us among the crossings. Result: ready at
       149 us, offset 11.4 mV, 40.84 dB (doc/crossings.rst).
   * - M2
     - A stage's gain is not flat below 2 MHz (vga1 loses 0.7 dB between
       200 kHz and 2 MHz at typ), so a model fitted at 2 MHz is optimistic on
       the -3 dB bandwidth, which the ac bench takes against the 200 kHz gain.
     - moderate
     - Not taken. The model's gains and poles are fitted at 2 MHz, where the
       model_agreement row compares it.
     - model_agreement (2 MHz). The bandwidth record on the model misses the
       transistors by 10 to 21 % and says so (doc/records.rst).
   * - M3
     - A majority that ignores the ninth vote changes only the decisions that
       fall within the injected noise, and the logic bench does not catch it.
     - minor
     - Not taken. The inverted majority, a bit index off by one, a shortened
       settle phase and a missing reset are caught.
     - logic bench, as a listed limit of its fault coverage.
   * - M4
     - ``signoff sim`` took a common-mode shift of a few uV, printed in mV, for
       a figure without its unit prefix and reported it as not measured.
     - minor
     - The ac bench lists its three common-mode shifts as printed.
     - ac bench at every corner.

Cases found at 85 C
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - H1
     - Range 37.5 to 39.2 dB at 85 C with tt or ff devices.
     - serious
     - vga1's cascodes at 0.5 um; sinks and eps remain.
     - gain_range_hot rows. Result: 38.06 to 39.58 dB, open.

Cases found after release
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - S1
     - The supply at vc = 0.3 V was read before the gain controller settled
       (1.686 against 1.790 mA).
     - serious
     - Read 12 us after the step, settled; DAC replica at half a finger.
     - supply_current_min_gain. Result: 1.759 mA, open.
   * - L1
     - A 50 mV grid hid the law's steep ends (1.31 against 1.69 dB).
     - minor
     - 12.5 mV steps, line fitted over the range.
     - gain_law_error. Result: 1.59 to 1.69 dB, open.
   * - D1
     - Pin tables gave 17 uA per input, hid early reset releases on slow
       ramps and allowed a fixed iref.
     - minor
     - Pin tables add the level string's 10 uA, the early releases and an
       iref from the die's rppd.
     - Documents only.

Results
-------

The results above are from the sign-off benches of the ``signoff run
signoff/bomgain.toml`` that ``.ci/run`` made on a fresh clone, with vga1
extracted from its layout and every other block on the schematic, at the
corners typ, slow, cold and fast, with five mismatch samples on the rows that
have them, and from the runs that a row names. The por figures come from its
block testbench and the crossings.
