Design notes
============

Each entry records a design failure met while building the circuit, its cause
and the fix. Figures are from the block testbenches under ``benches/blocks`` or
from the sign-off benches, at the typical corner on the schematic unless the
entry says otherwise.

Gain stages
-----------

Each stage reaches its outputs through NMOS cascodes, one per side for the Gm
quad and one for the load quad, and the cross-coupled pairs are gone. The
figures below are from the schematic. Block figures come from
``benches/blocks/vga.sp`` (ideal x = +-0.57, the real FGA and buffer as loads)
and ``benches/blocks/vga_headroom.sp``. Chain figures come from the ac, noise
and im3 benches with temporary stand-ins for bias (vcm as a 4.5u/2u diode at
1 uA plus 24 kOhm times 10 uA) and gain_control (degenerated bgp and bgm
diodes, converter resistor retrimmed).

Stage range 18 dB instead of 22.5 dB
   With vcm at Vt + 0.24 V the lower Gm devices sit about 40 mV above the
   1 uA point at maximum gain, in weak inversion, so the quad's effective Gm
   moved by 3.0 to 3.2 over x instead of 3.65. At minimum gain the low load
   devices approach cut-off, so the load compressed as well. Each top half
   string now carries a stacked nb copy to vss (6.7 uA in vga1, 1.7 uA in
   vga2), which lowers VBL by a fixed IR drop and widens its ratio over x.
   vga1's load also gets a replica-fed current that grows with 1 - x. At
   typical the block bench gives vga1 +15.3 / -8.1 dB and vga2 +15.1 /
   -5.1 dB.

Lower gates lag the input at 2 MHz
   The 12.8 kOhm string and the lower gate capacitance form a pole-zero pair
   near 1 MHz. At minimum gain, where the lower devices carry most of the
   upper devices' gm, the 2 MHz gain came out 1.1 dB above the DC gain with
   10 pF across each string. A 20 pF cap_cmim cuts this to about 0.5 dB.

Stage pole at 14 MHz
   The load quad's gate capacitance reaches the output through the half
   string, and vga2's input adds to it. With the load quad at L = 2 um vga1's
   pole sat near 14 MHz. The load quads are now 0.3 um long (short channels
   also hold a higher Vt, which helps the load drains' headroom), and vga2's
   Gm quad uses 2.25u/1u fingers. vga1's pole is 56 MHz at typical and
   33 MHz at slow. The chain bandwidth is 25 MHz at typical (ac bench) and
   17.5 MHz at slow (block bench).

Output common mode moved with vc and with the signal
   Through an rppd at the load quad's common source the output common mode
   followed every current error in the replica-fed PMOS sources. The offset
   DAC's current falls from 20.9 to 8.1 uA per side between vc = 0.8 V and
   0.3 V (its full scale follows its replica's gm), which moved vga1's output
   by up to 60 mV, and the two-tone signal modulated it by 27 mV at 100 kHz
   and 31 mV at 4.1 MHz. That ripple drove vga2's IM3 to -30 dBc. The load
   quad's common source is now held by an NMOS follower of the load's own
   fingers, whose gate sits at a pb unit times an rppd, so the output sits
   near that voltage. bgm-unit sinks take the replica-fed load current from
   that node, so the follower's density follows the load's over vc. The ac
   bench gives shifts of 5.7 mV (vga1) and 4.3 mV (vga2) at typical and
   15.7 mV at most (vga2, cold).

vga2 followed the ripple on its input
   A replica on vga2's inputs passed vga1's common-mode ripple into vga2's
   load current. vga2's Gm quad now has a tail of eight nb units and its
   PMOS sources are degenerated pb fingers, so its current does not depend
   on vc or on its input common mode. In the block bench the IM3 at vga2's
   output is -50.5 dBc at typical (minimum gain, 132 mV a tone at the
   input).

PMOS mirror too slow for the K v^2 current
   The replica mirror at 1/12 had a pole near 8 MHz, so the quad's common
   current at twice the tone frequency reached the load. The replica is now
   1/6 of the quad, which doubles the diode current at the same gate
   capacitance.

Headroom at minimum gain with the tones
   The PSP model keeps Vdsat near 0.12 V even at low overdrive, so every
   cascode needs about 0.15 V. The table gives Vds - Vdsat in volts at the
   worst instant of the two-tone run (135 mV a tone at x = -0.57, 0.8 mV a
   tone at x = +0.57) at the slow models and 1.08 V. Negative entries are
   devices that leave saturation at the signal peak. vga1's cascodes are
   short of headroom at minimum gain, which sets the IM3 of the cold corner.

   ============  ==========  ==========  ===========  ===========
   Device        85 C, low   85 C, high  -20 C, low   -20 C, high
   ============  ==========  ==========  ===========  ===========
   vga1 xg1/xg2  0.045       0.204       -0.058       0.196
   vga1 xg3/xg4  0.108       0.291       0.037        0.296
   vga1 xcgp1    -0.037      0.006       -0.118       0.050
   vga1 xl1/xl3  0.065       0.128       0.118        0.212
   vga1 xl2/xl4  0.115       0.134       0.113        0.219
   vga1 xclp     -0.080      -0.035      -0.138       0.007
   vga1 xpp      -0.001      0.135       0.036        0.148
   vga2 xg1/xg2  0.063       0.105       0.161        0.179
   vga2 xg3/xg4  0.092       0.171       0.188        0.236
   vga2 xcgp1    0.037       0.041       0.053        0.045
   vga2 xl1/xl3  0.002       0.035       0.079        0.143
   vga2 xl2/xl4  0.044       0.046       0.126        0.157
   vga2 xclp     0.039       0.050       0.047        0.045
   vga2 xpp      0.037       0.045       0.107        0.140
   ============  ==========  ==========  ===========  ===========

Input noise 16.6 nV/rtHz at slow
   The noise bench gives 11.2 nV/rtHz at typical and 16.6 nV/rtHz at slow,
   of which vga1 takes 15.2 and vga2 6.3 at slow. vga1's largest shares at
   slow, referred to the input, are the load quad 7.3, the upper Gm pair
   7.0, the PMOS sources 6.7 and their degeneration 5.2, the load strings
   5.1 and the lower Gm pair 3.4 nV/rtHz. vga1's effective Gm (the gm of an
   upper device less that of a lower one) is 1.53 mS at typical and 0.98 mS
   at slow, since the lower devices' weak inversion takes part of the upper
   devices' gm.

Top gain moves with temperature
   The weak-inversion share of the lower Gm devices and of the short load
   quad changes with n Vt, so the stage gains do not track between the
   corners. With ideal x the block bench gives a chain gain at vc = 0.8 V of
   42.1 dB at typical, 38.3 dB at slow, 42.3 dB at cold and 44.4 dB at fast,
   and at vc = 0.3 V -1.5, -5.2, -1.0 and +2.1 dB. Part of the spread is the
   FGA (below). This is open.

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

Gain controller at 99 uA
   The block drew 99 uA at typical against 80 uA planned (block testbench,
   schematic). The cascode bias line ran at a full unit and the two second
   stages at half a unit. The line now runs at a quarter unit through a
   quarter-width diode on 100 kOhm, so the cascode gates keep their level,
   and each second stage runs on a quarter-unit load. The block draws 87 uA
   at typical. The loop testbench gives 54.7 to 63.1 dB of loop gain and
   51 to 54 deg of phase margin at every corner, x at 0.3 and 0.8 V stays
   within 0.0075 of typical, and calibration and the run agree within
   0.072 dB through 10 kOhm (block testbench, schematic).

Clamp at 0.65 with a half-unit tail feed
   Feeding the tail diode from a half-unit PMOS with half its fingers saved
   3.6 uA more, but the 3 um PMOS finger carries more than half of the 6 um
   unit, so the tail grew and x clamped at -0.65 and +0.66 at typical. The
   tail feed stays a full unit, since the clamp was trimmed on it.

vcm shift of 12 mV with a 10 uA buffer
   Halving the vcm buffer's tail and input pair kept the pair's density but
   halved its transconductance, which alone sets the follower's output
   resistance. The vcm testbench gave 12.0 mV under 1 uA at slow against
   10 mV. The buffer keeps its 20 uA tail (6.2 mV at slow), and the bias
   block draws 72 uA at typical, plus 9.5 uA in the power-on reset.

Fixed-gain stage and buffer
---------------------------

Plain pair in the FGA at -49 dBc
   A gain of 4.47 with a 0.3 V load drop forces gm/Id of about 15, and the
   0.6 V input common mode leaves no tail headroom for more overdrive. PMOS bleed
   sources made the output common mode the difference of two large currents
   (1.09 V) and were removed. The stage stays a plain resistor-loaded pair at
   -50.3 dBc together with the buffer.

FGA gain moves by 2 dB between the corners
   With vga2's output at 0.66 V the FGA gives 13.0 dB at typical, 12.0 dB at
   slow, 12.4 dB at cold and 13.9 dB at fast (block bench with ideal x). The
   gm of the constant-gm reference equals 1/rb only in strong inversion, and
   the pair runs near moderate inversion, so the gain follows n Vt. This is
   open.

Supply current above the plan
   The whole circuit drew 1.62 mA at typical with vc = 0.8 V (operating
   point of bomgain_core with the stand-ins). The buffer's sinks went from
   seven to five nb units each (100 uA in all), which gave 1.58 mA. The im3
   bench still gives -46.9 dBc at minimum gain and -53.6 dBc at maximum gain
   at typical, and -50.2 and -64.1 dBc at slow.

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

DAC common-mode draw followed vc
   The DAC's full scale follows its replica's transconductance, so the current
   it drew from vga1's two outputs together fell from 20.9 to 8.1 uA between
   vc = 0.8 and 0.3 V, and vga1's output common mode moved by 50 mV at
   typical and 47 mV at fast (ac testbench, schematic). A complement cell now
   sinks a fixed current less the full scale, half from each output. A
   half-unit PMOS feeds 28 reference units (7/64 of the full scale), and the
   remainder runs through a cascoded diode copied 32:7 into each output
   through cascodes. One more reference unit is added to the 28, since the
   copy's drain sits above the reference diode's. The two outputs together
   carry 46 uA at typical (45 to 47 uA over the corners), and the sum moves by
   0.4 uA or less from vc = 0.3 to 0.8 V at every corner (block testbench
   and its corner copies, schematic). The ac testbench gives cm_shift_vga1_mv of 15.1 at typical,
   2.2 at slow and cold and 25.7 at fast. With an ideal 23 uA sink on each
   output in place of the DAC, fast gives 35 mV, so the rest of the shift
   belongs to vga1.

DAC span 12.0 to 13.7 mV with the 12-finger vga1
   The reference was sized for a vga1 quad of 8 fingers a device. With 12
   fingers (1.6 mS at maximum gain) the nominal span fell to 12.0 mV at cold
   and 13.0 to 13.7 mV elsewhere, cold sitting 12 % below slow. The replica
   ran at 8 uA a finger with its common source at 93 mV on 2.8 kOhm, against
   11.7 uA a finger at 22 mV on 40 Ohm in vga1. Its common source now sits on
   700 Ohm (two of the 350 Ohm units), which brings cold to 9 % below slow,
   and 480 Ohm gave no further gain. The ratio mirror went from 2:1 to 1:1
   and the reference diode to 67 unit fingers, and the drive resistor to
   6.75 kOhm to centre the window. The remaining corner spread comes mostly
   from the replica's level-shift strings, whose quarter sinks give a VBG
   3.8 % above vga1's at typical and 1.0 % above at cold. The span scales as
   the inverse of the reference finger count, which must follow any change
   in the number of vga1's Gm fingers.

DAC supply above its share
   The replica at vga1's density draws about 55 uA, and the DAC with its
   replica, strings, drive and complement draws 93 uA at typical with vc at
   0.8 V (96 uA at 0.3 V) against 50 uA planned (block testbench). A
   replica at 2.8 kOhm draws 33 uA, but its corner spread and the mismatch
   spread together exceed the 20.5 to 25 mV window. This is open.

DAC noise share 1.65 nV/rtHz
   At the required span the full scale rose from 21 to 36 uA with vga1's Gm,
   and the DAC's share of the input noise at typical rose from 1.30 to
   1.65 nV/rtHz, against 1.5 planned (noise testbench, schematic). Longer
   complement devices gave only 1.61 nV/rtHz and a larger common-mode error
   at cold, so they stay at 8 um.

The offset testbench gives the following spans on five samples (schematic,
vga1 with 12 Gm fingers a device and degenerated string sinks):

================  ===================  =======================
Corner            dac_span_mv          dac_span_max_mv
================  ===================  =======================
typ               22.40 to 23.94       22.60 to 24.13
slow              22.77 to 24.27       22.97 to 24.46
cold              20.96 to 22.46       21.15 to 22.64
fast              22.27 to 23.83       22.47 to 24.01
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

Comparator offset 0.5 mV rms with the 64/2 um pair
   Four samples left the offset at the 0.5 mV limit. The preamplifier pair
   went to 128/2 um (eight fingers) and the latch input pair to 32/0.5 um
   (two fingers). Ten seeded samples of the comparator testbench then give
   0.34 mV sigma at typical and 0.32 mV at cold, the largest being -0.59 and
   -0.54 mV. The nominal comparator decides -0.5 mV correctly 490 ns after
   the 50 mV step at typical and at cold, and the preamplifier gain at the
   latch is 11.0 (noise testbench).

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
