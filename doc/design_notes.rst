Design notes
============

Each entry records a design failure met while building the circuit, its cause
and the fix. Figures are from the block testbenches under ``benches/blocks`` or
from the sign-off benches, at the typical corner on the schematic unless the
entry says otherwise.

Gain stages
-----------

Grounded Gm quad drew about 1.3 mA
   With the input at 0.62 V and a threshold near 0.19 V at L = 2 um, a quad of
   K = 3 mA/V2 per device takes about 1.3 mA from grounded sources. An rppd of
   350 Ohm now sits under the quad's common source (about 0.15 V), and the
   PMOS-source replica carries eight times that resistor. The differential
   square-law cancellation is unchanged.

vga2 output common mode at 0.49 V and 25 mV of drift
   The 1.125 um replica devices did not match the 9 um Gm devices (narrow-width
   effect). The Gm devices now use fingers as wide as the replica's devices.

Load quad starved at minimum gain with large inputs
   A replica that sees only the common mode does not supply the K v^2 rise of a
   grounded-source quad, so with 270 mV peak at vc = 0.3 V both outputs
   collapsed. The replica gates now sit on the live inputs and their shifted
   copies, and vga1's load current was raised to about 200 uA. The block
   bench shows no collapse at 270 mV peak.

Gain range 16.8 dB per stage instead of 22.25 dB
   The drain conductance at each output (Gm quad about 28 to 52 uS per side at
   L = 2 um, PMOS sources about 15 uS) is comparable to the load quad's 2K VBL
   at maximum gain, so eps is about 0.7, not 0.1. A longer L on the load quad
   and the PMOS sources moved the top gain by 0.1 dB only. A cross-coupled
   NMOS pair on each output now cancels about half of the drain conductance,
   which raised the range to 18.3 dB per stage. The full range needs cascoded
   Gm drains with the output common mode near 0.70 V, which is not built yet,
   so the chain spans about 35 dB and the minimum-gain row stays open.

Gain peaking at minimum gain
   The 12.8 kOhm Gm string and the lower Gm gate (about 1 pF) delay the shifted
   input, and at x = -0.56 the lower devices amplify the error, giving up to
   11.7 dB of peaking near 95 MHz. A 2.4 pF cap_cmim across each string cut it
   to 3.5 dB. Caps across the load strings added output capacitance and were
   removed.

Top gain 1.4 dB low in the chain
   With the block testbench's ideal bias the stages reached their plan, but in
   the chain x was 0.542 at vc = 0.8 V because the ladder taps came out 0.7 %
   high (contact resistance of the rppd segments) and the 10 kOhm control
   source takes 0.3 % of vc. The taps were recentred on vc/3 after the source
   resistance, the converter resistor was trimmed for x = 0.56, and the load
   quads were narrowed by 9 %. Calibrate high and low now agree within
   0.02 dB.

Gain control
------------

PMOS output device in the V-to-I loop
   The amplifier output sat at vdd less that device's Vsg, which rose into the
   input pair's source, so the pair left saturation (9 mV offset, 8 dB of loop
   gain at vc = 0.3 V). An NMOS follower now drives the resistor and its current
   is read through a PMOS diode.

Ratios from single narrow devices
   Copies made of single devices 1 um and 4 um wide shifted x by about -0.2
   through the narrow-width effect. Every ratioed copy now uses fingers of equal
   width.

Plain NMOS copies move 2.3 %/100 mV with drain voltage
   The same held at L = 2, 4 and 8 um. It compressed x and put pb 2 % high.
   The current conversions now use cascoded diodes and copies on one cascode
   line, and the IREF input has no copy at all (next entry).

Calibration gain 1.3 dB away from the run at cold
   The ac testbench showed calibrate high and low 1.3 dB apart at cold and
   1.1 dB at fast (schematic). The tap was IREF copied twice, once through
   NMOS and once through PMOS, into a ladder of unequal segments, and each
   copy's drain sat a few hundred mV from its diode's, so vcal moved by 1 to
   2 % between corners. IREF now flows straight from the pin into 40 kOhm
   made of three units drawn exactly like the 60 kOhm bandgap resistor (one
   beside two in series), so the pin itself is vcal = 0.4 V with no copy in
   between. The pb diode current is set by a loop that holds an identical
   network at the pin voltage through one unit PMOS, and vmid is 11 of the 16
   equal units of that network. vc is halved by two 8 MOhm rhigh units, so a
   10 kOhm source moves the control step by 0.06 %.

Gate leakage into the divider tap
   With the divider at 16 MOhm, the block testbench still showed 0.18 dB
   between calibration and the run at fast with vc driven at 0 Ohm
   (schematic). About 0.2 nA flows into the 4 MOhm tap at the amplifier's
   input gate, which lifts vc/2 by 0.74 mV. The tap now reaches the mux
   through two divider units in parallel, so the leakage drops the same in
   both modes. The block testbench gives 0.001 dB or less at 0 Ohm and 0.04
   to 0.07 dB at 10 kOhm at every corner, and the ac testbench gives
   cal_gain_delta_db of 0.030 to 0.056 dB at every corner (schematic).

Gain 67.5 dB at vc = 1.2 V
   The two loops forced vc/3 and vmid onto separate resistors, so nothing
   bounded x beyond the control range. The followers now feed a degenerated
   pair (2 x 21.9 kOhm to a common tail of 6.25 uA), and x stops once one
   follower carries no current. At 0.3 and 0.8 V x depends only on the step
   across the pair, so the tail sets the clamp and nothing else.

Low clamp at x = -0.57
   The tail node falls to about 0.14 V at the low clamp, and a plain copy
   there ran 10 % below its diode, which put the clamp onto the control
   range (block testbench, typical, schematic). The tail diode's drain is
   now held at the tail node through a level shift of matched NMOS devices,
   so the copy and its diode see the same drain voltage. x clamps at -0.61
   and at +0.62 to +0.64 over the corners (block testbench, schematic).

Loop gain of 22 to 33 dB at the ends of the range
   At vc = 0.3 and 0.8 V one follower carries only 5 to 8 % of the tail, its
   transconductance into the 44 kOhm pair falls, and the loop testbench gave
   21.6 dB at slow and 29 to 33 dB elsewhere, against 40 dB planned
   (schematic). A longer input pair and load did not help. Each loop now has
   a second stage (an NMOS common source on a half-unit PMOS load) with 1 pF
   of Miller compensation, and the loop testbench gives 55 to 62 dB with a
   phase margin of 61 deg or more at every corner (schematic). x at 0.3 and
   0.8 V stays within 0.008 of typical at every corner (block testbench).

Fixed-gain stage and buffer
---------------------------

Plain pair in the FGA at -49 dBc
   A gain of 4.47 with a 0.3 V load drop forces gm/Id of about 15, and the
   0.6 V input common mode leaves no tail headroom for more overdrive. PMOS bleed
   sources made the output common mode the difference of two large currents
   (1.09 V) and were removed. The stage stays a plain resistor-loaded pair at
   -50.3 dBc together with the buffer.

Offset DAC, comparator and power-on reset
-----------------------------------------

DAC span spread 10 % between samples
   The mismatch of the PMOS feeds of the replica's level-shift strings flowed
   through the reference resistor. The reference current was raised to 5 uA and
   the nominal span to 26 mV.

Replica gm 6 % below the full quad
   The lower devices sit in moderate inversion, and the 1 um fingers show a
   narrow-width effect. The replica tail follows nb so its current tracks
   vga1's, and the systematic error went into the mirror ratio (23 fingers).

Comparator hysteresis above 0.5 mV
   The NAND SR latch loaded the latch nodes differently with the state it held.
   Each latch node now drives an equal inverter ahead of a NOR SR latch.

Comparator offset 2.3 mV on one sample
   The latch offsets were divided only by a preamplifier gain of about 5. The
   preamplifier pair went to 32/1 um with 60 kOhm loads, the latch input pair to
   16/0.5 um and the cross-coupled NMOS to 2/0.3 um.

DAC gate line settled for tens of microseconds
   In the whole-circuit startup run the output kept drifting by tens of mV per
   microsecond through the search, and one mismatch sample ended 80 mV off. The
   bit gates load the DAC reference line with roughly 160 pF, which the 2.8 uA
   reference diode charged in about 28 us and then settled with a time constant
   near 6 us. The reference diode now runs at ten times the replica current
   through 230 unit fingers, and the line settles within 10 us of the supply
   ramp, before the search starts.

DAC span 18.9 mV on one cold sample
   With the span row run at every corner under mismatch, one cold sample fell
   to 18.9 mV against the required 20 mV, since the replica's own offset adds to
   its reference. The reference diode went from 230 to 200 fingers, which sets
   the nominal span to 30 mV, and the worst sample now reaches 21.6 mV.

Negative-conductance pair raises the gain of some mismatch samples
   One mismatch sample at typical reached 46.3 dB through the whole circuit
   against 41.9 dB nominal, so its output LSB grew and its residual offset came
   to 28 mV. The cross-coupled pair's cancellation of the drain conductance is
   sensitive to mismatch near maximum gain. This stays open with the gain range,
   since cascoded Gm drains would remove the pair.

Power-on reset never released
   The charging PMOS had a floating gate, since the block has no pb pin. The
   3.3 pF delay capacitor is now held at vdd and discharged by a 1 uA copy of nb.

Power-on reset high while the supply ramped through 0.4 to 0.7 V
   The delay capacitor sat between its node and vss, so at power-up the node
   started at 0 V, which reads as a finished delay, and rst_n followed vdd
   until the hold device turned on. The capacitor now goes from the node to
   vdd, so the node starts at vdd and the reset stays low.

Power-on reset released at 0.5 V in the whole circuit
   With a bandgap stand-in that rose in proportion to vdd, the ladder tap vpr
   stayed below vdd/2 from the start, so the reset released at about 0.5 V. A
   host bandgap settles well before the supply does, and the startup bench now
   lets it settle at 55 % of the ramp. The comparison itself had no guard
   against a reference that comes up slower than vdd/2, which the reference
   check described below now adds.

DAC span 17.2 to 17.9 mV at cold with the larger replica
   A replica of one vga1 finger per device, driven by 67 mV and held at a
   fixed tail of 20 uA, gave 21.5 to 23.0 mV at typical but 17.2 to 17.9 mV
   at cold (offset testbench, five samples, schematic). Its common-mode
   resistor was rhigh, which rose at cold and pushed the replica drains to
   0.15 V at 1.08 V, and a fixed tail does not follow vga1's current density.
   The replica now sits at vcm, 33 mV either side, on eight of vga1's
   350 Ohm source units, so it runs at vga1's own gate level and density.
   The drive is a unit current through 6.7 kOhm, returned at vcm by a unit
   NMOS, so the vcm pin carries only the mismatch. The level-shift strings
   use four of vga1's 12.8 kOhm units, and their quarter sinks are four
   stacked unit devices over four 5 kOhm units, since the 0.5 um sinks set a
   VBG that drifted from vga1's. The replica draws about 45 uA, which is
   above the 10 uA planned for it.

The offset testbench gives the following spans on five samples (schematic,
with vga1 and vga2 string sinks degenerated like the bgp diode, as the
interface asks):

================  ===================  =======================
Corner            dac_span_mv          dac_span_max_mv
================  ===================  =======================
typ               21.83 to 24.21       22.03 to 24.41
slow              21.91 to 24.33       22.11 to 24.54
cold              20.63 to 22.75       20.84 to 22.96
fast              22.02 to 24.35       22.22 to 24.55
================  ===================  =======================

Decision noise at the latch
   The chain's wideband noise of about 6 mV rms reached the latch through a
   preamplifier with no band limit. A 0.66 pF cap_cmim across the 60 kOhm
   loads puts a 2 MHz pole at the preamplifier output (am, ap), which is the
   latch input. The comparator testbench decides a -0.5 mV input correctly
   490 ns after a 50 mV step, the same timing a new trial code sees
   (typical, schematic).

Comparator offset near 0.6 mV rms
   Two mismatch samples of the comparator testbench gave -0.59 and +0.96 mV
   at typical (schematic). The preamplifier pair went from 32/1 um to
   64/2 um, whose extra capacitance the 2 MHz pole hides, and four samples
   then gave +0.31, +0.81, -0.49 and -0.04 mV, about 0.5 mV rms.

Power-on reset released at 0.6 V on a 100 us ramp
   With the real bias block in the testbench, vpr was still at 0.28 V when
   vdd reached 0.6 V, so vdd/2 already exceeded it and the reset released
   (typical, schematic). The reset now also waits for a unit NMOS on vpr to
   sink more than a 200 kOhm pull-up to vdd, which needs vpr within about
   60 mV of its final value. The block testbench then releases at 1.00 to
   1.03 V on the 10 us and 100 us ramps, 1.3 to 3.1 us after the supply
   trip, and 1.4 to 3.0 us after vpr settles when IREF arrives 20 us after
   the supply, at every corner (schematic). The check draws 6 to 13 uA.

Offset search logic in ngspice
------------------------------

Time reversal in the Icarus co-simulation
   When ngspice rejected an analog step after the logic had advanced, the Icarus
   interface printed a time-reversal error, which voids a sign-off run. The
   logic's time precision is now 1 ns, which is far finer than its 2 MHz clock
   needs and larger than the step retractions seen.
