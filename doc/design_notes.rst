Design notes
============

Each entry records a design failure met while building the circuit, its cause
and the fix. Figures are from the block testbenches under ``benches/blocks`` or
from the sign-off benches, at the typical corner on the schematic unless the
entry says otherwise.

Gain stages
-----------

Each stage's load quad is made of the Gm quad's own finger (4.5u/2u in vga1,
2.25u/1u in vga2) at half the count, so that the stage gain at x = 0 is the
finger ratio of 2. Both quads reach the outputs through NMOS cascodes. The
Gm strings and the load strings use one rppd unit (2.56k in vga1, 10.24k in
vga2), five units a string, so that 2 VBL at x = 0 equals VBG at x = 0. The
load string runs from the upper load gate to the lower one and the output
taps it one unit below the top. vga1's load current comes from a replica of
the Gm quad at x = 0 (the input centre and the centre less 10 uA times
12.8k), added to the live 1/6 replica in the PMOS diode, so the load quad
runs at the Gm quad's density at x = 0 whatever the corner. vga2's Gm quad
has a tail of eight nb units and its load quad carries four nb units' worth.
The load quad's common source is held by a follower of the load finger on a
sink of the load current plus a margin.

The figures below are from the schematic. Block figures come from
``benches/blocks/vga.sp`` (stand-in bias and ideal x = +-0.57, the real FGA
and buffer as loads, the DAC as a constant 20 uA a side) and
``benches/blocks/vga_headroom.sp``. Chain figures come from the ac, noise and
im3 benches with the real bias, gain control and offset DAC.

Stage gains in dB at x = 0, block testbench:

=======  =====  =====  =====  =====
Stage    typ    slow   cold   fast
=======  =====  =====  =====  =====
vga1     5.83   5.57   5.85   6.37
vga2     5.05   4.44   4.81   5.25
fga      10.07  9.69   10.02  10.32
=======  =====  =====  =====  =====

Gain curve moved by -3.4 and +3.0 dB between the corners
   The Gm quad (L = 2 um, lower devices in weak inversion at maximum gain)
   and the load quad (L = 0.3 um, moderate inversion) sat in different
   regimes, so their gm ratio followed n Vt and process. With the matched
   quads above the ac bench gives a gain at vc = 0.8 V of 41.87 dB at
   typical, 39.56 dB at slow, 41.42 dB at cold and 42.94 dB at fast, against
   41.73, 37.63, 42.05 and 44.57 dB before, and at vc = 0.3 V -1.33, -3.80,
   -3.28 and +2.19 dB. The rest of the spread comes from the load density
   (next entry) and the FGA, and the fast bottom from the DAC (below). This
   is still open. Raising both output common modes by 40 mV for cascode
   headroom moved the fast corner's top to 43.99 dB, so it was undone.

Load density set by a difference of currents
   The load quad gets the PMOS current less the Gm quad's and the DAC's, so
   a copy error of a few percent in the PMOS sources becomes three times
   that in the load. The replica drains sit below the quad drains (0.26 V
   against 0.42 V at cold), because the degenerated PMOS diode leaves little
   room for the replica cascode, and the string and DAC units copy at other
   drain voltages. In the block testbench vga1's load runs 7 % (fast) to
   23 % (cold) below the Gm density at x = 0 and vga2's 4 to 13 % above it.
   Feeding the follower's current back into the PMOS sources (eight copies a
   side) let the operating point latch with the load quad in triode and the
   outputs at 0.83 V (vga1) and 1.07 V (vga2), so that was removed. A common
   mode loop that sets the PMOS sources from the follower's current, with a
   gain small enough to have no second operating point, is the remaining
   fix.

Range 18 dB a stage with matched quads
   With the quads matched the law is antisymmetric about x = 0, and each end
   compresses where the quad with the large shift has its lower device in
   weak inversion (the Gm quad at the top, the load quad at the bottom).
   vga1 spanned -3.5 to +14.7 dB. A small current ib is now taken out of
   each string (stacked pb units in vga1, a 0.5u/6.5u pb fraction in vga2),
   so VBG = (i(1+x) - ib) R and 2 VBL = (i(1-x) - 0.8 ib) R. The range and
   the law error trade against each other. With ib at 1.7 uA in vga1 the ac
   bench gave 46.4 dB and a law error of 1.70 dB at typical, with 1.25 uA
   42.5 dB and 1.29 dB, and with the 1.4 uA now used 43.2 dB and 1.46 dB
   (1.48 at slow, 1.39 at cold and 1.92 at fast, where the DAC entry below
   applies).

Output common mode followed the load's upper device
   With the output on the upper load gate, the output common mode followed
   that device's Vgs as its share of the load current moved with x (27 mV in
   the block testbench at typical). Tapping the string one unit below the
   top cancels most of it, and the block testbench gives 10 mV (vga1) and
   7 mV (vga2) at typical and 21 mV at most (vga1, cold). With the present
   DAC, whose common-mode current falls from 20.9 to 8.1 uA a side towards
   vc = 0.3 V, the ac bench gives 37 mV at typical and 85 mV at fast for vga1,
   because the follower's margin (30 uA) is used up at fast, and the fast
   gain at vc = 0.3 V rises to +2.19 dB with it. A DAC current that holds
   20 uA a side over vc removes both.

vga2's load collapsed on degenerated pb fingers
   The pb diode is not degenerated, so degenerated pb fingers at the outputs
   gave about 6 uA each, less than the tail, and vga2's outputs fell to
   0.2 V. vga2 now has its own degenerated PMOS diode on one nb unit, whose
   drain is held near the tail's by a pair of Gm fingers on the inputs, and
   copies it six times a side.

Minimum-gain IM3 at -28 dBc
   The im3 bench gives -28.4 dBc at typical, -29.5 dBc at slow and
   -26.5 dBc at cold at vc = 0.3 V. In the block testbench (125 mV a tone) vga1 gives -59 dBc and
   vga2 -35 dBc. vga2's upper Gm devices run at 0.12 V overdrive, so at
   minimum gain the lower load device, 0.2 V below, is off (-24 mV), and the
   load stops being a linear quad. Half the fingers on a 12-unit tail lifted
   the overdrive to 0.20 V and gave -52.5 dBc at vga2 (typical), but vga2's
   gain fell to 25.9 dB for the chain at slow, so that was reverted. This is
   open.

DAC span at 13.6 to 14.3 mV
   With the matched load quads the offset bench gives dac_span_mv of 13.6 to
   14.3 mV at typical on five samples (first build 22.6 to 24.3 mV), while
   offset_before_mv stays within 48 to 393 mV. The DAC netlist is
   unchanged, so the change lies in how vga1 refers the DAC's output
   current to its input. The cause has not been traced and this is open.

Stage pole
   vga1's output carries 1.45 pF a side at slow, of which the load quad's
   gates are 0.69 pF, and its load conductance at maximum gain is 140 uS,
   so its pole sits at 24 MHz at typical and 13 MHz at slow. The load
   cascodes were halved to the Gm cascodes' density. The ac bench gives a
   chain bandwidth of 14.2 MHz at typical and 9.75 MHz at slow. A common
   L of 1 um for vga1's quads would cut the gate load to a quarter, but
   moves the vcm replica in bias and the DAC replica with it.

Lower gates lag the input at 2 MHz
   The 12.8 kOhm string and the lower gate capacitance form a pole-zero pair
   near 1 MHz. At minimum gain, where the lower devices carry most of the
   upper devices' gm, the 2 MHz gain came out 1.1 dB above the DC gain with
   10 pF across each string. A 20 pF cap_cmim cuts this to about 0.5 dB. The
   load strings carry the same 20 pF between their ends.

vga2 followed the ripple on its input
   A replica on vga2's inputs passed vga1's common-mode ripple into vga2's
   load current. vga2's Gm quad has a tail of nb units and its PMOS sources
   copy a diode on an nb unit, so its current does not depend on vc or on
   its input common mode.

PMOS mirror too slow for the K v^2 current
   The replica mirror at 1/12 had a pole near 8 MHz, so the quad's common
   current at twice the tone frequency reached the load. The replica is 1/6
   of the quad, which doubles the diode current at the same gate
   capacitance.

Headroom at minimum gain with the tones
   The PSP model keeps Vdsat near 0.12 V even at low overdrive, so every
   cascode needs about 0.15 V. The table gives Vds - Vdsat in volts at the
   worst instant of the two-tone run (135 mV a tone at x = -0.57, 0.8 mV a
   tone at x = +0.57) at the slow models and 1.08 V. Negative entries are
   devices that leave
   saturation at the signal peak. Every cascode is short at 85 C and at
   minimum gain at -20 C, and vga1's upper Gm devices at -20 C. The stack of
   PMOS source, cascode and Gm drain does not fit 1.08 V with these margins.

   ============  ==========  ==========  ===========  ===========
   Device        85 C, low   85 C, high  -20 C, low   -20 C, high
   ============  ==========  ==========  ===========  ===========
   vga1 xg1/xg2  0.012       0.199       -0.044       0.195
   vga1 xg3/xg4  0.072       0.281       0.033        0.289
   vga1 xcgp1    -0.104      -0.032      -0.122       0.051
   vga1 xl1/xl3  0.032       0.069       0.108        0.110
   vga1 xl2/xl4  0.125       0.090       0.174        0.134
   vga1 xclp     -0.130      -0.033      -0.141       0.049
   vga1 xpp      0.056       0.163       0.069        0.112
   vga2 xg1/xg2  0.080       0.135       0.182        0.177
   vga2 xg3/xg4  0.104       0.196       0.201        0.233
   vga2 xcgp1    -0.046      -0.014      -0.023       0.036
   vga2 xl1/xl3  0.037       0.048       0.090        0.110
   vga2 xl2/xl4  0.117       0.070       0.164        0.135
   vga2 xclp     -0.062      -0.015      -0.042       0.031
   vga2 xpp      0.070       0.057       0.124        0.103
   ============  ==========  ==========  ===========  ===========

Input noise 16.3 nV/rtHz at slow
   The noise bench gives 11.5 nV/rtHz at typical and 16.3 nV/rtHz at slow,
   of which vga1 takes 15.7 and vga2 4.0 at slow. vga1's largest shares at
   slow in the block testbench, referred to the input, are the Gm quad 9.0,
   the PMOS sources 7.6 and their degeneration 4.3, the load quad 6.4 and
   the DAC's pb units 3.1 nV/rtHz. With vga1 extracted (noise bench of the
   fresh-clone sign-off run, slow, 16.30 nV/rtHz in all, vga1 15.40) the
   shares are the Gm quad 8.65, the PMOS sources 7.31, the load quad 6.12,
   the PMOS degeneration 5.75, the strings and the other rppd 4.40, the other
   devices 3.14, the DAC's pb units 3.00 and the cascodes 0.26 nV/rtHz.

Minimum-gain IM3 at cold set by vga1
   In the block testbench at cold (132 mV a tone at x = -0.57) vga1 alone
   gives -26.7 dBc at its output, against -56.1 dBc at typical, -52.5 dBc at
   slow and -40.0 dBc at fast. With the DAC stand-in at 5 and 12 uA a side
   instead of 20 uA, vga1's output common mode rose from 0.590 V to 0.624 and
   0.608 V and its IM3 stayed at -27.0 and -26.8 dBc, so the cause lies in
   vga1's own Gm devices and cascodes (the headroom table above), not in its
   output level or in its loads. No change after vga1 can bring the chain to
   -40 dBc at cold, and vga1 must change for that row.

vga2's load quad is a diode pair at minimum gain
   At x = -0.57 the operating point gives the lower load devices (xl2, xl4)
   a Vgs - Vt of -24 mV at typical and -42 mV at cold, with the upper devices
   at +161 and +133 mV and 2 VBL at 0.185 V. The lower devices are off even
   without signal, so the load behaves as a diode pair on a held common
   source. Four changes were tried in the block testbench and reverted.

   ================================  ============  =============  ===============
   Change                            vga2 IM3 typ  vga2 IM3 cold  Side effect
   ================================  ============  =============  ===============
   none                              -34.0 dBc     -27.4 dBc
   bpm boost into the load           -32.4 dBc     -25.1 dBc      cm +42 mV
   both quads at half the fingers    -36.8 dBc                    slow top 36.7 dB
   Gm quad at half the fingers       -36.0 dBc                    stage gain -5 dB
   load quad at half the fingers     -34.1 dBc                    stage gain +4 dB
   ================================  ============  =============  ===============

   The bpm boost added two bpm units into each output and six bgm units out
   of the load common source. The half-finger rows halve the follower with
   the load quad, and the row with both quads sets xrr2 to 62.8k, which still
   leaves the output common mode at 0.73 V at slow and the chain bandwidth
   there at 8.86 MHz.

   Both quads contribute at about the same level, and neither density alone
   is enough. Keeping every device on needs the load overdrive near
   VBL + 16 mV, about twice the present current density, and the extra Vgs
   has to be kept out of the output common mode at slow, where the PMOS
   sources have no room for it. A load current that rises with VBL squared
   would hold the overdrive constant over x but has not been built.

Bandwidth shares at slow
   At maximum gain the block testbench at slow gives 13.2 MHz for vga1 (with
   vga2's input as its load), 21.6 MHz for vga2 and 39.6 MHz for the FGA and
   buffer together, and 9.76 MHz for the chain. vga1's output pole is the
   largest term.

vga2 with a bleed and a common-mode loop
   vga2's Gm quad (four 0.6u/0.5u fingers a device) sits on a 3 um rppd
   instead of a tail, so its upper overdrive follows the input level and Vt
   (0.24 V at typical). A replica of one finger a device on four such rppd
   units feeds a PMOS diode, and three copies for its two fingers bleed three
   quarters of the quad current into each quad drain below the cascodes. The
   diode and the bleed sources are degenerated by PMOS devices in triode with
   their gates at vss, whose drop follows the quad current over temperature
   (0.39 V at typical and 0.34 V at slow). A follower pair on the inputs
   gives a level that tracks the input centre less Vt, on which two rppd
   from quarter pb units set the cascode gate (quad drains at the gate peak
   less Vt plus about 50 mV) and the loop reference (the window's lower edge
   plus half the window). Two NMOS pairs compare each output with the
   reference and set the output PMOS sources, which carry the load current
   and the quad's remaining quarter. The load quad's common source is held
   by a follower pair on the average of the lower load gates, so that the
   lower load devices run at the followers' density at every gain. The load
   string has four units against the Gm string's five.

   Block testbench (vga2 driven by ideal tones at 0.63 V, 0.62 V at slow
   and cold, the FGA and buffer as loads, 56 mV a tone at x = -0.555):

   ======================================  =======  =======  =======
   Figure                                  typ      slow     cold
   ======================================  =======  =======  =======
   gain at x = +0.555                      15.50    14.69    15.65
   gain at x = -0.555                      -4.77    -5.63    -5.51
   IM3 at x = -0.555, dBc                  -55.8    -49.7    -49.4
   bandwidth at x = +0.555, MHz            32.7     23.9     32.1
   supply at x = +0.555 / -0.555, uA       177/221  135/167  122/152
   output common-mode shift over x, mV     2.6      3.5      1.7
   ======================================  =======  =======  =======

   The common-mode loop testbench gives 61 dB of loop gain and a phase
   margin of 56.7 deg at typical and 52.0 deg at fast (65.3 deg at slow and
   64.3 deg at cold with the five-unit load string of the next entries but
   one), and a supply ramp from 0 V in 1 us settles within 9 mV of the
   reference at every corner.

   Headroom testbench (vga1 driving vga2, 110 mV a tone at vga1's input at
   x = -0.555 and 0.8 mV at x = +0.555, slow models at 1.08 V), Vds - Vdsat
   in volts at the worst instant. The load's upper devices reach the edge of
   saturation at 85 C and minimum gain, and the load sink runs in triode at
   every point, which leaves the followers to hold the common source.

   ============  ==========  ==========  ===========  ===========
   Device        85 C, low   85 C, high  -20 C, low   -20 C, high
   ============  ==========  ==========  ===========  ===========
   xg1/xg2       0.069       0.157       0.149        0.190
   xg3/xg4       0.099       0.240       0.178        0.270
   xcgp1         0.051       0.075       0.076        0.095
   xl1/xl3       -0.001      0.059       0.097        0.127
   xl2/xl4       0.087       0.083       0.183        0.152
   xclp          0.009       0.044       0.069        0.078
   xfa           0.731       0.692       0.858        0.804
   xsk           -0.118      -0.045      -0.108       -0.045
   xbp           0.089       0.117       0.236        0.251
   xpp           0.099       0.175       0.257        0.253
   ============  ==========  ==========  ===========  ===========

Common-mode loop at -9 deg of phase margin
   With the load followers' gates on the lower load gates themselves, the
   load's common source followed the output common mode, so the output had
   no common-mode conductance but the cascodes' and its pole fell near
   2 MHz. With the loop's own pole on 0.6 pF the loop testbench gave 61 dB
   and -9 deg at typical. The followers now take the average of the lower
   gates through two rhigh units and 1 pF, so that above about 100 kHz the
   load quad holds the output common mode, and the loop capacitor is
   1.8 pF.

vga2's IM3 set by the quads' departure from square law
   With the bleed in place the block testbench gave -49.8 dBc at typical.
   Raising the Gm quad's overdrive from 0.26 to 0.29 V made it -49.0 dBc,
   raising the lower load devices' overdrive from 0.12 to 0.16 V made it
   -49.6 dBc, and L of 1 um and 2 um in both quads gave -50.1 and -52.0 dBc,
   while halving the tones gave 12.4 dB less, a pure third-order term. The
   quad current alone gives -53.5 dBc at typical, and a common source held
   at vss improved it by only 1.8 dB. The quads run at a moderate
   overdrive (Gm quad near 0.23 V, lower load devices near 0.06 V at
   minimum gain), and the quads' drains sit higher, which gives -55.8 dBc at
   typical and -49.7 dBc at slow. The lower load devices are under the 0.1 V
   margin of the operating-point rule at minimum gain, because a larger
   overdrive there made the IM3 worse.

vga2's output pole and the FGA input
   An AC current into vga2's outputs gives 0.23 pF a side, of which the
   FGA's input takes about 100 fF, the routes 50 fF and the load gates,
   strings and cascode drains the rest. With the load conductance near
   29 uS at maximum gain the pole sits at 32.7 MHz at typical and 23.9 MHz
   at slow. Reaching 35 MHz at slow needs about 45 uS, which costs about
   50 % more current in both quads, or a smaller FGA input.

Chain gain 1.5 dB low at both ends
   With a five-unit load string the ac bench gave -2.68 and 39.63 dB at
   typical with a span of 42.30 dB. A four-unit load string raises vga2 by
   1.9 dB at both ends, and the ac bench gives -1.16 and 41.05 dB (span
   42.21 dB, law error 1.32 dB, bandwidth 17.0 MHz). At slow it gives -2.45
   and 38.59 dB, a law error of 1.53 dB and 11.2 MHz, so the slow corner is
   still outside both windows.

Minimum gain 2.2 dB high at fast
   With the landed vga1 extracted from its layout, the ac bench gave
   +1.00 dB at vc = 0.3 V at fast against -1.16 dB at typical. The block
   testbench (vga1 on its schematic, ideal bias, x = -0.555) gives the
   stage gains below in dB. vga2 moves most, and x from gain_control at fast
   (-0.5544) is within 0.001 of typical, so the remaining 0.46 dB at fast
   comes with the extracted vga1.

   ==================  =======  =======  =======  =======
   Stage               typ      slow     cold     fast
   ==================  =======  =======  =======  =======
   vga1                -5.21    -5.44    -5.00    -4.74
   vga2                -4.77    -5.58    -5.69    -4.00
   FGA and buffer      8.91     8.36     8.85     9.28
   chain               -1.07    -2.65    -1.84    +0.54
   ==================  =======  =======  =======  =======

   Of vga2's 0.77 dB rise, the fast models account for 0.64 dB (typical
   models at -20 C and 1.32 V give -4.64 dB) and the supply for 0.24 dB
   (fast models at 1.08 V give -4.24 dB). The ib subtraction does not cause
   it, because without ib the rise is 0.75 dB (-2.99 to -2.24 dB), and ib
   follows pb (0.215 uA at typical, 0.258 uA at fast). The lower load
   devices' overdrive at minimum gain is 0.080 V at fast and 0.082 V at
   typical, while the load quad's conductance grows by 36 % and the Gm quad
   current by 55 %.

Load quad at 1 um and a wider x
   A 1 um load quad cut vga2's slow-to-fast spread at the top from 1.25 to
   0.63 dB, but it took 0.38 dB from the slow top and 1.6 % from the slow
   bandwidth, and 0.75 um took 0.27 dB from the slow top. A wider x in
   gain_control raises the slow top only by lowering the load conductance,
   which costs the slow bandwidth in the same proportion. Neither was kept.

ib from vdd less the follower level
   Taking all of ib from a 0.5u/30u PMOS with its gate on the follower
   level fd gave 0.45 uA at fast and 0.18 uA at slow, and the ac bench gave
   -0.94 dB at fast with the slow figures held. fd is lowest at cold, so ib
   there stayed at 0.26 uA, and the law error reached 1.505 dB at cold and
   1.44 dB at fast. The range, and with it the law error, must widen at
   fast only.

ib in two parts
   ib is now a 0.5u/11.2u PMOS on pb (0.19 uA at typical) and a 0.5u/7.5u
   PMOS with its gate on vref. The second part grows with supply and the
   fast models as the quads' gain does, and is near 0.02 uA at slow and
   cold. The ac bench gives, with the landed vga1 extracted:

   ======================  =======  =======  =======  =======
   Figure                  typ      slow     cold     fast
   ======================  =======  =======  =======  =======
   gain at vc = 0.3 V, dB  -0.84    -1.62    -0.97    -0.59
   gain at vc = 0.8 V, dB  40.48    38.16    40.79    41.42
   law error, dB           1.31     1.42     1.29     1.38
   bandwidth, MHz          12.91    8.42     16.33    18.33
   cm shift vga1, mV       4.55     0.43     17.66    15.56
   cm shift vga2, mV       0.88     2.69     12.88    10.21
   cal gain delta, dB      0.049    0.041    0.037    0.061
   ======================  =======  =======  =======  =======

   The IM3 at vc = 0.3 V is -45.4 dBc at typical and -30.1 dBc at cold,
   and at vc = 0.8 V -61.9 and -54.1 dBc. The common-mode loop testbench
   gives a phase margin of 56.6 deg at typical, 65.6 deg at slow, 64.6 deg
   at cold and 51.9 deg at fast, and the start-up ends within 9 mV of the
   reference at every corner. The loop testbench gives 49.8 deg at fast
   and 57.5 deg at slow, and the clamp testbench 43.9 dB at most at
   typical and 45.7 dB at fast, monotonic over vc. The block testbench puts vga2's gain at
   x = -0.555 at -5.08, -5.52, -5.57 and -5.09 dB at typical, slow, cold
   and fast (a spread of 0.49 dB against 1.69 dB).

Candidate vga1 at the revised operating point
   A first stage with bled quads and a common-mode loop on its output
   sources was built to the revised operating point (upper overdrive of
   0.24 V at cold, bleeds that follow a replica of the quad, a loop that
   holds the output mid-window) and run in block testbenches at the four
   corners, with vga1 alone and vga2 as its load. It is kept as
   ``circuits/vga1_bled.sp`` (subcircuit ``vga1_bled``, with the loop at
   the ports cmo and cmg), with its stage map and loop testbenches
   (``benches/blocks/vga1_map.sp``, ``benches/blocks/vga1_cm_loop.sp``),
   but the released vga1 is still the corners build's. The candidate does
   not beat it on the input noise at slow (16.8 against 15.4 nV/rtHz for
   vga1 alone), its minimum-gain IM3 at fast is -27.8 dBc, and with both
   reworked stages on their schematics the chain gave -36.3 dBc at maximum
   gain at slow (ac and im3 benches with the signoff netlists), a row met
   today. The entries below record its map and every attempt on it. The
   attempts ran with the previous vga2 as load; the testbenches now load
   the candidate with the released vga2.

Candidate vga1 with bleeds and a common-mode loop
   The candidate bleeds most of each quad's current into its drains below the
   cascodes. The Gm bleed follows a replica of one Gm finger per device on
   the live gates, less one pb unit, so each Gm cascode carries about
   60 uA. The load bleed follows a replica of one load finger per device at
   three quarters of the load current. Each bleed's PMOS diode has its gate
   0.42 V below its drain (a pb unit through seven 6k units, bypassed by
   1 pF), so that the replica cascode keeps its headroom. The cascode gate
   is the input centre less the Vgs of ten quad fingers at 1 uA each, plus
   20 uA through 10.24k and one cascode finger, so the Gm drains follow the
   quad's Vt. A loop of a cross-connected NMOS pair and a 16 pF pole sets
   the output sources so that the output common mode equals a reference,
   the replica drain level plus 25.6k at 10 uA. The load's common source
   is held by a flipped follower on the string ends, three units below the
   lower load gates, so that the lower load devices run 0.6 of 2 VBL above
   the follower's overdrive.

   The stage map (``benches/blocks/vga1_map.sp``, 119 mV a side at
   x = -0.555, gain at 2 MHz, gm as the current in a short across the
   outputs over the differential input) gives the table below. a is the
   upper overdrive at x = -0.555, and off is the shift above the vcm
   replica's Vgs.

   =====  =====  =====  ========  ========  ========  ========  =======  ========  =============
   Temp   off    a      gm, mS    I+, uA    I-, uA    top, dB   bottom   IM3, dBc  worst Vds-Vdsat
   =====  =====  =====  ========  ========  ========  ========  =======  ========  =============
   85 C   0.20   0.191  0.371     560       1080      15.24     -5.97    -22.3     -0.230 (xl3)
   85 C   0.24   0.224  0.412     688       1247      15.79     -5.81    -23.4     -0.204 (xl1)
   85 C   0.28   0.256  0.443     841       1433      16.03     -6.04    -26.1     -0.212 (xcr)
   85 C   0.32   0.287  0.467     1015      1632      15.99     -7.07    -27.1     -0.304 (xcr)
   27 C   0.20   0.190  0.580     708       1475      15.61     -5.32    -10.5     -0.338 (xl1)
   27 C   0.24   0.221  0.637     886       1704      16.04     -5.08    -15.6     -0.314 (xl1)
   27 C   0.28   0.251  0.675     1101      1960      16.14     -4.96    -20.9     -0.275 (xl1)
   27 C   0.32   0.280  0.700     1352      2239      16.05     -4.94    -22.2     -0.233 (xl1)
   -20 C  0.20   0.181  0.784     732       1693      15.83     -8.50    -25.1     -0.148 (xl3)
   -20 C  0.24   0.210  0.847     922       1952      16.32     -8.21    -33.0     -0.208 (xcr)
   -20 C  0.28   0.238  0.893     1142      2219      16.58     -8.20    -38.3     -0.290 (xcr)
   -20 C  0.32   0.266  0.938     1381      2447      16.67     -8.24    -26.0     -0.340 (xcr)
   =====  =====  =====  ========  ========  ========  ========  =======  ========  =============

   No point meets every row. The minimum-gain IM3 is set by the load quad,
   not by the Gm quad: with the lower load devices held 0.16 V or more
   above Vt at x = -0.555, the upper load devices run near 0.35 V of
   overdrive and their drains, one cascode Vgs below the common cascode
   gate, fall into triode at the signal peak (xl1 0.2 to 0.34 V short).
   The Gm replica's cascode (xcr) also leaves saturation at cold because
   the replica diode's gate cannot fall below about 0.1 V at 1.08 V. The
   stage's own departure from a straight line in x is 0.79 dB at typical
   (off 0.24).

Bleed degeneration limited to about 0.1 V
   With a triode PMOS of 0.4 V in each bleed source, the replica diode's
   gate fell to 0.04 V at cold and minimum gain (PMOS Vsg near 0.77 V at
   1.08 V), its sink left saturation and the replica cascode collapsed, so
   the Gm cascodes took 152 uA a side. Shorter triode units (6u/1u) now
   drop 0.10 to 0.17 V. The degeneration then adds noise instead of
   cutting it: at slow and x = +0.555 vga1 gives 17.5 nV/rtHz with vga2 as
   its load (12.5 at typical), and the largest shares at its output are
   the Gm bleed's triode units (36 nV), the upper Gm devices (34 nV), the
   output sources (26 nV), the bleed PMOS (22 nV) and the load bleed and
   its triode units (20 and 21 nV).

Common-mode loop margin
   With 4 pF at the loop's output the phase margin was 53 deg at typical
   and 3.5 deg at cold, since the load bleed and the flipped follower add
   poles near 10 MHz. 16 pF and an amplifier pair of 1u/4u devices on one
   nb unit give 77 deg at typical, 58 deg at fast and 14 deg at cold
   (x = +0.555, loop gain 64 dB, unity gain at 5 MHz). The supply ramp
   from zero reaches the operating point within 0.1 mV at every corner.

Output of the first cut under two tones
   With 119 mV a side at x = -0.555 the first cut's output common mode
   swung between 0.45 and 1.0 V at typical whenever the two-tone envelope
   was large, with the load common source sl moving between 0.03 and
   0.40 V and the flipped follower's gate between 0.42 and 1.05 V. The
   upper load devices were in triode at the operating point itself (drain
   at 0.40 V, 0.33 V below their gate, with 0.28 V of Vdsat), and the loop
   through sl recovered only when the envelope fell. The IM3 figures of
   the first cut at typical and fast (-16.0 and -11.0 dBc) come from this,
   not from the signal peak alone. The quick check used for every attempt
   below runs vga1 with vga2, 20 uA and 100 fF a side as load, 119 mV a
   side at x = -0.555 and off = 0.24 V.

Load cascodes on their own gate
   The load cascodes now have a gate of their own. A follower of ten load
   fingers (five on opt, five on ont) runs at 1 uA a finger on two nb
   units, so its source sits one load Vt below the upper load gates, and a
   pb unit through four 2.56k units and one load cascode finger sets the
   gate 102 mV above that. The load drains then sit at the upper load gate
   less Vt plus that margin, and rise with 2 VBL. The Gm cascodes keep
   their own gate. With three units instead of four the IM3 was -47.2 dBc
   at typical but -39.3 at cold. Twelve cascode fingers instead of six gave
   -41.8, -42.7 and -46.4 dBc (typical, slow, cold) with four units and
   the top gain at slow fell to 15.02 dB, because the wider cascodes lift
   the load drains toward the outputs. Six fingers and four units were
   kept. At slow, 85 C and 1.08 V the upper load devices still end 42 mV
   and the load cascodes 97 mV short of saturation at the signal peak. The
   window between them is the load Vt (0.24 V at typical) less the
   cascode's Vdsat (0.17 V at 95 uA) and the one string unit between the
   output and the upper load gate (37 mV), which leaves no room for the
   cascode's Vgs to move with the signal.

Bleed degeneration against the bleed gate's headroom
   The bleed PMOS runs at a Vsg of 0.75 to 0.79 V at cold and 1.08 V, so
   the bleed gate sits at 1.08 V less that and less the triode drop. Four
   versions were run at slow and x = +0.555 (vga1 input noise with vga2 as
   load), with the cold corner at x = -0.555 as the check on the bias.

   =========================================  ==============  ================================================================
   Version                                    Noise, nV/rtHz  Cold, x = -0.555
   =========================================  ==============  ================================================================
   kept (6u/1u triode units, resistor shift)  16.3            drop 0.16 V, replica sink 60 mV short
   bleed PMOS twice as wide, triode 6u/2u     16.8            sink 0.16 V and replica cascode 0.30 V short, Gm cascodes 145 uA
   triode 6u/1.5u                             15.8            drop 0.22 V, sink 0.13 V short, Gm cascodes 96 uA
   triode 6u/1.5u, bleed gate on a follower   15.8            drop 0.26 V, bleed gate at 7 mV, Gm cascodes 63 uA
   =========================================  ==============  ================================================================

   The follower version replaces the seven 6k units and the sink with an
   NMOS follower from the replica drain to the bleed gates and a
   compensation capacitor on the replica drain. It holds the Gm cascode
   current at cold, but the bleed no longer follows the quad at twice the
   tone frequency, and the IM3 at x = -0.555 fell to -39.1, -37.7 and
   -42.6 dBc (typical, slow, cold). None of the three was kept. A bound was
   run with the bleed gates on an ideal source and 6u/3u triode units,
   which drop 0.27 to 0.34 V at slow: 14.9 nV/rtHz. So the bleed does not
   bring vga1 below the landed 15.4 nV/rtHz at slow unless its drop reaches
   about 0.3 V there, and 1.08 V at cold leaves about 0.25 V at x = -0.555
   with the bleed gate at ground. The noise that remains is shared by the
   Gm bleed's triode units (34 nV at the output), the upper Gm devices
   (32 nV), the output sources (25 nV), the load bleed and its triode units
   (19 and 20 nV) and the Gm bleed PMOS (20 nV).

Zero in the common-mode loop
   5.12k (two 2.56k units) in series with the loop's 16 pF puts a zero near
   2 MHz. The margin, worst over x = +0.555 and -0.555 and read as
   h / (1 - h) from the reference, went from 59, 70, 32 and 54 deg to 95,
   103, 62 and 90 deg (typical, slow, cold, fast). The start-up from a 1 us
   supply ramp lands within 0.1 mV of the operating point at every corner.

Common-mode loop ports
   The loop amplifier's output with its compensation is the port cmo and
   the gate line of the output sources is the port cmg. Every testbench
   joins them, and a level above would pass one net to both. The loop
   testbench (``benches/blocks/vga1_cm_loop.sp``) opens the loop with a
   0 V source from cmo to cmg. cmo is near 5k at the unity-gain frequency
   against a few pF of gates on cmg, so the voltage ratio -v(cmo)/v(cmg)
   alone reads 108 to 146 deg. The testbench also injects a current at
   the same point and combines the two ratios (Middlebrook's method), which
   gives the margins in the table at the end of this section. The reading
   from the reference had put the cold corner at 62 deg, and a 16 mV step
   of the reference at cold showed no overshoot.

Bottom gain over corners
   In the first cut the bottom gain was -3.6 dB at fast and -8.0 dB at
   cold. The upper load devices were in triode at the operating point at
   x = -0.555 to a depth that changed with the corner, which set the
   load's conductance. With the load drains on their own gate (above) the
   bottom gain sits between -8.57 and -8.73 dB at the four corners. The
   level came from the Gm side's ib, which takes 1.4 uA of 4.45 uA from
   the Gm strings at x = -0.555. Without it the bottom gain is -5.76 to
   -5.99 dB, and the top gain rises to 15.9 to 17.0 dB. With half of it
   (fourteen stacked pb units) the bottom is -7.0 to -7.2 dB. The larger
   VBG at minimum gain costs IM3 at fast.

   ==========  =====================  =====================  ====================
   Gm ib       IM3 typ/slow/cold      IM3 fast, dBc          bottom, dB
   ==========  =====================  =====================  ====================
   1.4 uA      -42.8 / -43.7 / -42.3  -37.4                  -8.57 to -8.73
   0.7 uA      -42.3 / -45.3 / -43.4  -33.6                  -7.04 to -7.23
   none        -40.9 / -47.4 / -44.9  -28.9                  -5.76 to -5.99
   ==========  =====================  =====================  ====================

   The version without ib was kept at first, since the chain's bottom
   needs the stage near -6.0 dB at every corner. The string sinks were
   reworked after it (below), and ib came back at half its size.

Minimum-gain IM3 at fast
   The fast corner is set by the Gm quad. The short-circuit output current
   of a second vga1 with the same input gives -28.4 dBc at fast, -36.8 at
   typical and -39.1 at cold, close to the stage's own figures. The upper
   overdrive a at x = -0.555 is 0.22 V at fast. With off raised from 0.24
   to 0.28 V (a = 0.25 V at fast) the fast figure only moved to -31.6 dBc,
   while slow and cold fell to -43.0 and -43.1 dBc and the supply at
   typical rose to 1103 uA, so off stays at 0.24 V. A test clamp that
   held the output common mode (an ideal common-mode feedback above
   16 kHz, testbench only) changed the figures by less than 2 dB, so the
   output common mode at twice the tone frequency (30 mV peak at fast) is
   not the cause.

Attempts not kept on the load and the window
   Three further versions were run and not kept.

   * A reference that rises with the supply (fourteen 2.56k units from vdd
     and an nb sink on the reference node) moved the output common mode at
     fast from 0.70 to 0.82 V. The load cascodes still ended 59 mV short at
     fast, since their gate rides on the same strings, the IM3 at fast
     stayed at -29.3 dBc and the top gain at fast fell to 14.8 dB.
   * The load quad without cascodes, its drains and the load bleed on the
     outputs, put every load device in saturation, but the top gain fell to
     13.3 to 14.8 dB with the 0.5 um bleed PMOS on the outputs.
   * A load cascode gate on each side, from its own upper load gate, gave
     the load drains and cascodes room at every corner (3 mV and 40 mV at
     cold), but the top gain fell to 14.96 dB at slow and the IM3 did not
     change (-41.0, -47.1, -45.5 dBc).

Gm string sinks in triode at maximum gain
   The unit sink on bgp (2u/2u on 5k) needs about 0.38 V at 15.5 uA, but
   the lower Gm gates sit near 0.29 V at x = +0.555. The sink was 57 mV
   short of saturation at typical and 94 mV at slow, where it carried
   12.5 uA instead of 15.5 uA. Its 40k of output resistance took the lower
   gates down to 81 % of the input below 1 MHz, and the 20 pF bypass
   restored the rest above, so vga1 alone drooped 0.67 dB from 200 kHz to
   2 MHz at slow (0.71 dB in the first cut). The unit sink now feeds a
   local PMOS mirror into a four-finger NMOS diode, and four-finger sinks
   copy it onto both strings. Fourteen stacked nb units take about 0.7 uA
   from the diode as the Gm side's ib. The droop of vga1 at slow with vga2
   as load is 0.33 dB, of which about 0.1 dB is its own pole (-3 dB at
   14.7 MHz). Without ib the bottom gain was -4.66 to -5.24 dB and the IM3
   at typical and fast -38.3 and -25.3 dBc. With fourteen PMOS pb units
   into the lower gates instead of the nb stack the noise at slow was
   16.9 nV/rtHz. The kept version gives the last row of the table below.

vga1 attempts at a glance
   IM3 is vga1's own at x = -0.555 with 119 mV a side, the noise is at slow
   and x = +0.555, gains are at 2 MHz (typical, slow, cold, fast), the
   supply at typical is at x = +0.555 and -0.555, and every figure is with
   vga2 as load. Margins marked (h) are read from the reference, the
   others at the ports.

   =================  =====================  =====  ================  =============================  =============================  ==========
   Attempt            IM3 typ/slow/cold      Noise  Margin, deg       Top, dB                        Bottom, dB                     Supply, uA
   =================  =====================  =====  ================  =============================  =============================  ==========
   first cut          -16.0 / -23.6 / -32.8  17.5   77/81/14/58 (h)   16.12 / 15.88 / 16.40 / 16.07  -5.01 / -5.75 / -8.15 / -3.85  893 / 1706
   load cascode gate  -45.4 / -41.6 / -42.1  17.7   59/70/32/54 (h)   15.62 / 15.30 / 16.34 / 15.56  -8.73 / -8.57 / -8.65 / -8.69  920 / 1783
   bleed versions     -39.1 / -37.7 / -42.6  15.8   not run           16.17 / 15.84 / 16.96 / 16.14  -5.99 / -5.78 / -5.87 / -5.98  913 / 1747
   loop zero          -42.8 / -43.7 / -42.3  17.7   95/103/62/90 (h)  15.62 / 15.30 / 16.34 / 15.56  -8.73 / -8.57 / -8.65 / -8.69  920 / 1783
   no Gm ib           -40.9 / -47.4 / -44.9  16.3   97/110/48/92      16.24 / 15.92 / 16.98 / 16.18  -5.97 / -5.76 / -5.89 / -5.99  902 / 1737
   saturated sinks    -41.0 / -46.7 / -44.3  16.8   97/109/49/92      16.17 / 15.75 / 16.53 / 16.22  -6.00 / -6.11 / -6.34 / -5.67  934 / 1747
   =================  =====================  =====  ================  =============================  =============================  ==========

   The bleed row is the follower version on top of the no-ib one. The
   ports change nothing in the circuit, so the no-ib row already carries
   their margins. The last row is the netlist in ``circuits/vga1_bled.sp``. With the no-ib version and
   off = 0.24 V the stage map gives a = 0.225 V, a range of 21.66 dB and a
   departure from a straight line in x of 0.57 dB at slow, and
   a = 0.212 V, a range of 22.86 dB and a departure of 0.95 dB at cold.
   a at cold reaches 0.24 V with off at 0.28 V, which costs IM3 at slow
   and cold (above).


Gain rise of vga2 from its follower low-pass
   The two 272k rhigh units that feed the followers' low-pass from the
   lower load gates loaded those gates against the three string units
   (30.7k), so they carried about 0.90 of the output signal where the 1 pF
   did not hold them. The load then conducted more below the low-pass, and
   vga2's gain rose by 1.05 dB from 200 kHz to 2 MHz at typical (14.33 dB
   below 50 kHz, 15.35 dB at 2 MHz, chain probe with each stage's gain,
   schematic). That rise cancelled most of vga1's droop in the chain figure
   and lifted the -3 dB point, which is taken from 200 kHz. The units are
   now 1000 um long (2.7M) with 0.1 pF, which keeps the low-pass near
   1.2 MHz and loads the gates nearly ninety times less. vga2 is flat within
   0.07 dB from 200 kHz to 2 MHz at the four corners, and its gain at
   2 MHz rose by 0.3 to 0.7 dB at vc = 0.8 V. With vga1 extracted the ac
   bench in the sign-off run gives a bandwidth of 9.85, 6.26, 13.0 and
   14.1 MHz (typical, slow, cold, fast) against 12.9, 8.42, 16.3 and
   18.3 MHz before.

Load bypass plates of vga1
   With vga1 extracted, vga1 alone drooped 0.42 dB from 200 kHz to 2 MHz at
   typical against 0.16 dB on its schematic. The lower load gates carried
   0.988 of the output at 200 kHz and 0.976 at 2 MHz, because the lower
   plate of each 20 pF bypass, with about 0.5 pF of stray capacitance, lay
   on the lower gate, which the bypass holds to the upper gate only
   capacitively. The lower plates are now on the upper gates, which one
   string unit ties to the output. vga1 alone then droops 0.18 dB at
   typical and 0.25 dB at slow, extracted, and gains 0.27 dB at 2 MHz.

Gm string sinks copied onto four fingers, not kept
   vga1's droop at vc = 0.8 V comes from its Gm string sinks, which leave
   saturation there (above). Four-finger copies fed through a local PMOS
   mirror, as in the candidate vga1, were run on the released stage. The
   unit with its drain on the mirror's diode ran 8 to 10 % high with the
   supply, so it needed a cascode finger on vgc, and the four-finger copy
   ran 8 % high at vc = 0.3 V and 2.5 % low at vc = 0.8 V, since its drain
   sits away from the diode's in weak inversion. With a 5k under each copy
   and ib from five stacked nb units the ac bench gave, with vga1
   extracted, a droop of 0.21, 0.33, 0.08 and 0.20 dB, a top gain of
   41.13, 38.59, 40.83 and 42.12 dB and a bottom of -1.03, -1.82, -1.57
   and -0.72 dB (typical, slow, cold, fast). The chain's noise at slow rose
   from 17.7 to 18.9 nV/rtHz (schematic), the largest raw offset on five
   samples from 148 to 390 mV, and the DAC span at slow to 23.9 to 27.0 mV
   (schematic, five samples), past the 25 mV of dac_span_max, because the
   DAC's replica still copies the unit sinks and does not follow the new
   current or its mismatch. The input common-mode shift at slow fell from
   0.57 to 0.44 dB. Not kept. The sinks can only change together with the
   DAC's replica strings.

Droop at maximum gain: the lower-gate shelf against range and noise
   A chain probe that prints each stage's gain at 200 kHz and 2 MHz
   (bomgain_core, schematic, deck outside the repository) puts the droop
   at vc = 0.8 V in vga1: 0.32, 0.55, 0.03 and 0.23 dB of the chain's
   0.35, 0.63, 0.03 and 0.26 dB (typical, slow, cold, fast), with vga2
   0.02 to 0.07 dB and the fga and buffer 0.01 dB. At slow the lower Gm
   gates carry 0.852 of the input at 200 kHz and 0.962 at 2 MHz (0.886
   and 0.960 at typical), since the 20 pF bypass and the string's 12.8k
   corner near 0.8 MHz, against the triode sink's 40k. The quad's output
   goes as gm_u - ag gm_l, where ag is that fraction, so at x = +0.555
   a change of 0.04 in ag moves vga1's gain by about 0.5 dB, and at
   x = -0.555, where the two terms nearly cancel, by much more. The same
   shelf lifts the gain at vc = 0.3 V by 0.5 to 0.8 dB at 2 MHz. Three
   further attempts, with vga1 on its schematic (ac, noise and input_cm
   benches at slow through signoff sim --schematic, droop at four corners
   from the probe):

   ===========================  ============  =========  ==========  =========  ========  ==========
   Attempt                      Droop, dB     Top, dB    Bottom, dB  BW, MHz    Noise     CM shift
   ===========================  ============  =========  ==========  =========  ========  ==========
   released vga1                0.35/0.63/    39.28      -2.12       8.10       17.71     0.57
                                0.03/0.26
   twice the Gm bypass, 40 pF   0.36/0.59     39.19      -2.69       8.22       17.58     0.57
   saturated copies on 10k      0.11/0.20/    38.69      -2.68       8.93       18.97     0.41
                                0.00/0.11
   10k copies and 40 pF         0.15/0.23/    38.62      -3.31       8.87       18.76     0.40
                                0.03/0.15
   10k copies and a flat        0.11/0.22/    not run    not run     not run    not run   not run
   divider, ag = 0.96           0.02/0.09
   ===========================  ============  =========  ==========  =========  ========  ==========

   Droop is typical/slow/cold/fast where four figures stand, typical/slow
   otherwise; top, bottom, bandwidth, input noise (nV/rtHz) and the input
   common-mode shift (dB) are at slow. The copies are those of the earlier
   attempt above with 10k under each copy and under the diode. The flat
   divider is 614k and 0.42 pF between the two lower gates, compensated
   against the 12.8k strings and their 20 pF (ideal elements, probe only):
   it moves vga1's gain at 2 MHz at slow by -0.40 dB at the top and
   +0.61 dB at the bottom, so the chain's range falls by 1.0 dB. Twice the bypass moves the
   shelf's corner down but leaves 200 kHz and 2 MHz on either side of it,
   so the droop at vc = 0.8 V stays, while the bottom gain falls by
   0.57 dB. Saturated sinks take ag to 1 at every frequency: the droop
   meets 0.3 dB at every corner and the input common-mode shift meets
   0.5 dB at slow, but the top gain falls 0.59 dB and the bottom 0.56 dB.
   Their range is the released one (41.37 against 41.40 dB at slow), so a
   later stage's gain could restore both ends, but the output noise is
   unchanged (1.608 against 1.605 uV/rtHz), and the input noise rises by
   the gain that vga1 lost, 17.71 to 18.97 nV/rtHz, past a limit already
   missed. The DAC span, which follows vga1's Gm, would move past
   dac_span_max unless the DAC's replica strings follow the new sinks (the
   five-finger attempt above). A flat attenuation of the lower gates
   restores part of the top gain but compresses the range. No sink and
   bypass of this stage meets droop_max_gain without giving up input
   noise or range at slow; the bleed and the revised operating point of
   the stage plan are the route to both.

Range below 40 dB at 85 C
   With typical or fast devices at 85 C the range fell short of 40 dB,
   although the four sign-off corners kept 40.6 dB or more. The ac bench
   at 85 C (rows gain_range_hot, gain_range_hot_fast and
   gain_range_hot_fast_low, vga1 extracted) gave 39.21 dB with typical
   devices at 1.08 V, 38.37 and 39.09 dB with fast devices at 1.2 and
   1.32 V and 37.54 dB at 1.08 V. A chain probe that prints each stage's
   gain at 2 MHz (a deck outside the repository, vga1 extracted) put the
   loss at the maximum-gain end of both VGA stages: with typical devices at
   1.08 V and 85 C vga1's range fell from 21.07 to 19.42 dB and vga2's
   from 21.04 to 19.79 dB, while their gains at vc = 0.3 V moved by
   0.4 dB or less and the FGA moved both ends together.

   The operating points and each stage's output conductance at vc = 0.8 V
   (same probe, vga1 on its schematic) show four causes, each of which
   grows when hot:

   ==========================================  ==========  ===============  ===============  =========
   vc = 0.8 V                                  typ         tt, 85 C, 1.08   ff, 85 C, 1.2    fast
   ==========================================  ==========  ===============  ===============  =========
   vga1 output common mode, V                  0.614       0.566            0.576            0.629
   vga1 Gm cascode Vds - Vdsat, V              +0.007      -0.061           -0.068           +0.041
   vga1 VBG, V (string sink in triode)         0.168       0.154            0.146            0.171
   vga1 load conductance / the rest, uS        180 / 28    123 / 44         128 / 48         257 / 31
   vga2 load conductance / the rest, uS        28.0 / 6.0  20.7 / 7.3       22.1 / 8.6       39.0 / 6.8
   ==========================================  ==========  ===============  ===============  =========

   vga1's output level is the load's common source plus the upper load
   devices' Vgs, so it falls with their threshold, while the quad drains
   sit at a pb current times 46k, about 0.46 V at every corner, and the
   cascodes' Vdsat rises with the lower mobility (0.143 V at typ,
   0.165 V at 85 C). The cascodes leave saturation and pass the quads'
   drain conductance to the output. The Gm string sinks need about 0.40 V,
   but the lower Gm gates sit at 0.25 to 0.30 V at vc = 0.8 V, lowest
   where the threshold, and vcm with it, is low, so VBG falls short. In
   both stages the load conductance at maximum gain follows mobility at a
   fixed VBL, while the conductance of the PMOS sources, the cascoded
   quads and the next stage does not, so eps grows by half or more from
   27 to 85 C. And vga2's short quads run at a larger overdrive when hot (its
   upper overdrive is 0.294 V at ff, 85 C and 1.32 V against 0.258 V at
   fast), and the ratio of its quads' conductances at vc = 0.3 V rises by
   0.9 to 1.5 dB against fast.

   vga1's cascodes (both quads', the bias finger and the replica's) are now
   0.5 um long at the same width. Their Vdsat at 85 C falls by about
   25 mV, and where they were already saturated the gain does not move.
   The ac bench (signoff sim, vga1 extracted) gives 39.58, 40.52 and
   41.48 dB with typical devices at 85 C and 1.08, 1.2 and 1.32 V,
   40.77, 41.79 and 42.90 dB with slow devices, 38.80 and 39.47 dB with
   fast devices at 1.2 and 1.32 V and 38.06 dB at 1.08 V. At the sign-off
   corners the gain at both ends moved by 0.03 dB or less at typ, cold
   and fast, the top at slow rose from 39.13 to 39.34 dB, the bandwidth
   rose from 9.85 to 10.00 MHz at typ and from 6.26 to 6.55 MHz at slow,
   and the input common-mode shift at slow fell from 0.59 to 0.39 dB.

   The attempts below were run with the chain probe at the three hot
   cases that miss, on vga1's schematic (sch) or extracted (ext). The
   released build gives 40.05, 39.25 and 39.96 dB on the schematic.

   ==============================================  ====  ======  ======  ======  ==========================================
   Attempt                                         vga1  tt 85   ff 85   ff 85   Other rows
                                                         1.08 V  1.2 V   1.32 V
   ==============================================  ====  ======  ======  ======  ==========================================
   released build                                  ext   39.21   38.37   39.09
   cascodes at 0.5 um (kept)                       ext   39.58   38.80   39.47   none lost
   the same at twice the width                     ext   39.66   38.95   39.59   bandwidth at typ 9.55 MHz
   load follower at the load devices' density      ext   39.57   38.87   39.10   fast 42.67 / +0.39 dB, both windows lost
   Gm cascodes on their own gate, 75 mV lower      sch   40.56   39.84   40.09   fast bottom +0.62 dB
   every bgp unit at a quarter of its density      sch   38.47   37.73   38.29   both bottoms +1.0 to +1.7 dB
   vga2's eps: FGA divider x4, sources at 4 um     sch   40.31   39.51   40.21   fast top +0.31 dB
   bound: ideal sinks under vga1's strings         sch   41.13   40.71   41.35   fast top +0.21 dB
   ==============================================  ====  ======  ======  ======  ==========================================

   The follower at the load's density raised vga1's output level by about
   22 mV at every temperature, because the follower's current is a
   difference of larger currents and does not follow mobility as the
   load's does, and vga2's input level with it, which took the part of
   vga2's ib that follows vdd less its reference down at fast. A lower
   gate for the Gm cascodes alone moved the Gm current into the load and
   vga1's output level at fast in the same way. A quarter-density bgp unit
   put the bgp line at 0.30 V at vc = 0.3 V, where the subtracting
   cascode in gain_control leaves saturation. The ideal sinks are a bound,
   not a circuit: an ideal copy of the bgp current under each string.

   The windows bind every change that acts at all temperatures. The top at
   fast is 42.28 dB against the 42.5 dB of gain_top_window, the bottom at
   slow -1.43 dB against the -1.5 dB of gain_min_floor, and the law error
   at slow 1.31 dB against 1.5 dB, so the chain's range can grow by about
   0.3 dB where it is widest (fast) while the hot cases need 0.4 to
   1.2 dB more. A wider x, a larger ib or a lower eps raise the fast top
   with the hot ranges, and the extracted vga1's 0.8 dB less range than
   its schematic (the Gm bypass plates' stray capacitance on the lower
   gates) is what holds the slow bottom above the floor. What is left
   needs the sinks saturated at vc = 0.8 V, which takes a bgp unit at
   lower density together with a gain_control whose subtractor keeps its
   headroom on a lower bgp line and DAC replica strings that follow, and
   a vga2 whose eps and quad overdrive hold over temperature. The rows
   stay open with these figures.

Supply current at minimum gain
   The startup bench read the supply current with vc at 0.3 V from 2 to
   3 us after vc stepped down from 0.8 V, and gave 1.686 mA at typ. vc
   reaches the gain controller through its 4 MOhm divider onto the loop
   amplifier's large input gate, so the current was still rising: a typ
   run of the bench with windows after the step read 1.6865, 1.7592,
   1.7878, 1.7902 and 1.7903 mA at 2, 4, 8, 12 and 16 us. The bench then
   read it from 20 us after the step, which gave 1.790 mA against the
   1.6 mA of supply_current_min_gain; it now reads it from 12 us after the
   step (sign-off run past the two hours of CI).

   Each block's current at typ (operating point of bomgain_core with a
   source on each block's supply, schematic, code 128 with the half-LSB
   cell, a deck outside the repository), in uA:

   =============  =========  ==========  =========
   Block          vc 0.8 V   vc 0.55 V   vc 0.3 V
   =============  =========  ==========  =========
   vga1           1000.4     1094.0      1241.7
   vga2           169.8      196.8       217.8
   gain_control   75.9       78.9        81.2
   offset_dac     74.6       75.1        79.4
   buffer         60.9       60.9        60.9
   bias           47.8       48.0        48.0
   fga            33.5       33.5        33.5
   gm_bias        18.1       18.1        18.1
   por            9.5        9.5         9.5
   total          1490.5     1614.8      1790.0
   =============  =========  ==========  =========

   vga1's Gm quad carries 554 uA at vc = 0.8 V and 766 uA at 0.3 V, and
   its output sources and the replica branch (69 and 85 uA) follow it.
   The quad's devices run at the upper overdrive a and at a - VBG, so it
   draws about 2K(a^2 + (a - VBG)^2): with VBG near 0.18 V at the top the
   lower devices are nearly off, and with VBG near 0.04 V at the bottom
   all four run near a. Its Gm at the top is 2K VBG_max, so the current
   at the bottom is about 2 Gm a^2 / VBG_max. Gm is held by the noise and
   the range at slow (both already short), a by the minimum-gain IM3 and
   VBG_max by the input common-mode tolerance, which leaves the quad's
   overdrive at minimum gain as the one free lever. vga2 rises by 48 uA
   in the same way (quad 24 uA, load sink 18 to 20 uA). The attempts,
   each with its blocks on the schematic (supply from the operating
   point above, rows from signoff sim at four corners where given):

   ==============================================  ==========  ================================================
   Attempt                                         vc 0.3 V    Rows moved
   ==============================================  ==========  ================================================
   released build                                  1790.0      im3_min_gain -44.1 / -27.0 / -28.8 / -46.5 dBc
   vga1 quad source at 45 ohm, replicas with it    1769.3      im3_min_gain at slow -26.5 dBc
   the same at 50 ohm                              1747.1      im3_min_gain at slow -25.9 dBc, bottom at slow
                                                               0.08 dB lower (floor)
   the same at 60 ohm                              1709.2      im3_min_gain at slow -24.8 dBc, noise at slow
                                                               18.24 nV/rtHz, bottom at slow and cold
   the same at 80 ohm                              1645.0      cm_shift_vga1 at fast 21.97 mV, im3_min_gain
                                                               at slow -23.0 dBc
   vga1 replica at half, 12:1 mirror               1744.5      im3_min_gain -39.9 dBc at typ, -35.9 at fast
   vga2 quad source x1.5, x2, x3, wider quads      1769.6,     im3_min_gain at cold -27.1 (x1.5), at typ
                                                   1755.4,     -39.1 (x2) and -36.9 dBc (x3)
                                                   1735.8
   vga2 replica at half                            1780.2      im3_min_gain at cold -26.0 dBc
   offset_dac replica at half a finger (kept)      1758.6      none; DAC span 20.86 to 23.48 mV over the
                                                               20 samples
   ==============================================  ==========  ================================================

   The IM3 figures are typ / slow / cold / fast for the released build
   and on the schematic, whose figures differ from the extracted ones.
   The half replica halves the diode's transconductance at pr under the
   same output gate load, so that node's pole falls to about 1.4 MHz (an
   estimate) and the output sources stop following the quad's
   common-mode current at 4 MHz, the second harmonic of the tones. With
   15 pF added on pr the released build gave -24.7 dBc at typ, while the
   replica at its full current in stacked fingers gave -45.2 dBc.
   vga2's quads trade the same overdrive for current, and the
   minimum-gain IM3 at typ and cold moves with it. The DAC's replica quad now uses half
   a vga1 finger a device on twice the source resistance, mirrored 2:1
   into the reference, and the DAC draws 48 to 51 uA.

   With the DAC change the chain draws 1.759 mA at vc = 0.3 V, so
   159 uA more must come out. Outside the stages only gain_control is
   above its plan (81 against 60 uA), and its units are copied 1:1 by
   vga1's sinks. The rest must come from the quads at minimum gain,
   about a fifth of vga1's 766 uA with its replica, which cuts their
   overdrive there by about a tenth. The degeneration map shows what that
   costs: the quad's common-source drop lowers a at both ends, and at
   80 ohm, which saves 145 uA, vga1's common mode moves past its row at
   fast and the minimum-gain IM3 at slow falls by 4 dB. What is left
   needs a quad whose overdrive falls at minimum gain alone, for example
   a common source held by a loop on the replica's current rather than by
   a resistor, with the minimum-gain IM3 met at slow and cold first. The
   row stays open at 1.759 mA.

Gain law error hidden by the 50 mV grid
   The ac bench sampled the law every 50 mV and fitted the line to the
   eleven points with equal weights, which gave 1.23 to 1.31 dB. The
   law is steepest at both ends, so the end points carried too little
   weight, and each halving of the step raised the figure by about half
   of the rise before. The bench now samples every 12.5 mV, and the law
   script fits the least-squares line over the range, each point weighted
   by the stretch of vc it stands for (the end points by half). On the
   same 41 points of the ac bench (signoff sim, vga1 extracted) the
   figure on 50, 25 and 12.5 mV steps is:

   ======  ====================  ======================
   Corner  Range-weighted, dB    Equal weights, dB
   ======  ====================  ======================
   typ     1.507, 1.576, 1.594   1.228, 1.410, 1.504
   slow    1.581, 1.646, 1.663   1.306, 1.484, 1.575
   cold    1.527, 1.600, 1.619   1.235, 1.426, 1.525
   fast    1.595, 1.669, 1.688   1.296, 1.491, 1.592
   ======  ====================  ======================

   The last halving moves the range-weighted figure by 0.019 dB or less,
   and on the ideal law of two (1+x)/(1-x) stages the next one moves it by
   0.004 dB (a case in the law script's tests). The row now misses at
   every corner, so the planted fault that swaps the digits of a control
   resistor, which this row must catch, is listed as open until the law
   is met.

   Two ideal (1+x)/(1-x) stages with x at +-0.555 leave 1.07 dB. The
   chain is asymmetric on top of that: at typ (schematic) its slope is
   119 dB/V over the first 12.5 mV, 75 dB/V near vc = 0.575 V and
   103 dB/V over the last 12.5 mV, and the line misses by -1.74 dB at
   vc = 0.3 V against +0.64 dB at 0.8 V. The Gm strings' ib takes a fixed
   share off VBG, (1 + x - ib/Ib), which steepens the bottom, while the
   stages' output conductance flattens the top. Moving x = 0 lower in vc
   centres the law. A sweep of the same chain from 0.3 to 0.875 V (typ,
   schematic) with the 0.5 V window slid up gives:

   ========  ========  ==========  =======  ========
   Slide     Law, dB   Bottom, dB  Top, dB  Range
   ========  ========  ==========  =======  ========
   0         1.743     -1.36       41.46    42.82
   12.5 mV   1.381     +0.12       42.82    42.69
   25 mV     1.063     +1.54       43.35    41.81
   37.5 mV   1.010     +2.88       43.36    40.47
   ========  ========  ==========  =======  ========

   Both ends rise by about 1.4 dB per 12.5 mV, and by 25 mV the top sits
   on the controller's clamp near x = 0.59. The attempts
   below move vmid (x = 0) down by part of a ladder unit (a unit is
   25 mV of vc) and take the rise back in the FGA with five load units
   in place of six (-1.58 dB), with vga1 extracted (ac bench, signoff
   sim, 41 points; law / bottom / top in dB, bandwidth in MHz):

   ============================  =============================  =============================  =========================================
   vmid lower by                 slow                           fast                           Rows moved
   ============================  =============================  =============================  =========================================
   released build                1.663 / -1.43 / 39.34, 6.55    1.688 / -0.49 / 42.28, 14.17
   a quarter unit (12.5 mV)      1.349 / -1.56 / 39.06, 6.10    1.318 / -0.58 / 42.08, 13.10   gain_min_floor lost at slow
   a third of a unit (16.7 mV)   1.254 / -1.10 / 39.30, 6.01    1.214 / -0.10 / 42.56, 12.70   gain_top_window lost at fast
   0.3 unit (15 mV)              1.291 / -1.29 / 39.29, 6.02    1.248 / -0.30 / 42.39, 12.83   bandwidth at typ 9.12 MHz, droop at slow
                                                                                               0.834 dB (0.745 before)
   ============================  =============================  =============================  =========================================

   The 0.3 unit meets the law at every corner (1.191, 1.291, 1.239 and
   1.248 dB) and the minimum-gain IM3 holds (-48.8 dBc at typ, -43.1 at
   fast), but with the FGA lower vga1 runs at a larger x at vc = 0.8 V,
   where its output pole and the lower-gate shelf set the bandwidth and
   the droop, so the bandwidth at typ falls below 10 MHz and the droop at
   slow rises by 12 %. The ends leave 0.07 dB (bottom at slow) and
   0.22 dB (top at fast) in their windows, so the slide and the gain
   taken back must match to a few hundredths of a dB at every corner.
   A slide that holds the bandwidth needs the gain taken back in vga1's
   x rather than after it, for example a narrower x span with the ib
   shares of both stages balanced against their output conductance, and
   that returns to the range at 85 C (entry above). The row stays open
   at 1.688 dB (fast).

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

x at +-0.57 and 87 uA
   The degeneration pair sets x at 0.57 for the 125 mV step, and the chain
   needs 0.555. The two rppd units are now 86.8 um long. The tail diode was
   fed a full unit (10 uA) for 8.75 uA of tail. It is now fed a quarter
   unit into two of its fingers, with seven fingers as the tail. A 1.5u/2u
   quarter unit carries about 15 % more than a quarter, which put the clamp
   at 0.71, and six tail fingers put it at 0.58. The quarter unit's length
   was trimmed to 2.2 um for a clamp of -0.61 and +0.63 at typical. The
   block testbench gives x at vc = 0.3 and 0.8 V of -0.5549 and +0.5591 at
   typical, -0.5498 and +0.5540 at slow, -0.5526 and +0.5561 at cold and
   -0.5544 and +0.5659 at fast, and 79 uA at typical. The loop testbench
   gives 54.1 deg at typical, 57.4 deg at slow and 49.5 deg at fast.

Clamp at 46.8 dB after the flat vga2
   The flat vga2 and the turned load bypass raised the chain's gain at the
   top clamp, and the clamp testbench gave 46.77 dB at fast (limit 46). A
   2.3 um quarter-unit tail feed (2.2 um before) gave 44.89 dB at fast,
   but it put the low clamp at x = -0.565 at typical, and at slow the
   clamp held x at vc = 0.3 V: loop a's gain there was -29 dB in the loop
   testbench (-61 dB at ss_bcs) while the phase-margin row still passed.
   The feed is 2.25 um long. The clamps sit at x = -0.585 and +0.603 at
   typical (model parameters at typ), loop a keeps 48 dB at slow and
   40.7 dB at ss_bcs with vc at 0.3 V, and the clamp testbench gives
   45.80 dB at fast. The ac bench moved by less than 0.1 dB.

Fixed-gain stage and buffer
---------------------------

The FGA is a pair degenerated by 2 rs between its sources, each source on
its own tail of four reference fingers, with NMOS cascodes and rl loads.
Its gm reference is a beta multiplier in weak inversion, where gm of xm1 is
ln 4 / rb, and each pair device is four times xm1 at xm1's current density,
so the gain rl gm / (1 + gm rs) is a ratio of the rppd units that make rl,
rs and rb. The cascode gate is the input centre plus a fifth of its distance
to vdd, taken from rhigh units.

FGA gain moved by 2 dB between the corners
   The constant-gm reference held gm = 1/rb only in strong inversion, and the
   pair ran near moderate inversion, so the gain followed n Vt (12.0 dB at
   slow to 13.9 dB at fast, block testbench). In weak inversion with
   gm rs near 1.5 the block testbench gives 10.07 dB at typical, 9.69 dB at
   slow, 10.02 dB at cold and 10.32 dB at fast. The fixes that brought it
   there are the next three entries.

Beta multiplier stuck on its start-up path
   At weak inversion n1 sits near 0.21 V, where the 2u/1u device that turns
   the kick off could not pull its node low, so the start-up device kept
   16.6 uA flowing into the multiplier. That device is now 20u/1u.

gm rb moved with the supply
   xm2's drain sat at vdd less a PMOS Vsg while xm1's sat at 0.21 V, and in
   weak inversion the drain-induced shift changes the current ratio, so
   gm rb ran from 1.36 (slow) to 1.59 (fast). A cascode on xm2, with its gate
   from a stacked copy of xm1 and the cascode, holds xm2's drain at xm1's,
   and the PMOS copies are 4 um long. gm rb now stays within 1.08 to 1.14.

Pair drain conductance at low supply
   Without cascodes the pair's drain conductance was 0.15 to 0.28 of 1/rb,
   which cost the gain 0.43 dB at slow against typical. The cascodes bring
   the spread to the figures above. The tail copy (3.82 at cold to 4.04 at
   fast, against 4) is the largest remaining term.

FGA linearity
   The im3 bench gives -59.9 dBc at typical, -56.7 dBc at slow and -56.6 dBc
   at cold at vc = 0.8 V, where the FGA and buffer carry the full output. At
   fast it gives -3.7 dBc because the output envelope is still moving during
   the run (0.20 V peak in the first 2 us, 0.08 to 0.15 V later), which the
   block testbench does not show at fast. This is open.

Supply current above the plan
   The whole circuit drew 1.62 mA at typical with vc = 0.8 V (operating
   point of bomgain_core with the stand-ins), and the buffer's sinks went
   from seven to five nb units each (100 uA in all). With the matched load
   quads, whose load carries half the Gm quad's current, the startup bench
   gave 1.67 mA on one typical sample. The matched load costs about 80 uA at
   maximum gain against the first build, so the 1.6 mA limit is missed.

Buffer at 80 uA
   Each follower ran on four nb units into 2 pF, 81 uA for the block against
   70 uA planned. The sinks now take three units each and the followers go
   from 20/0.5 um to 40/0.3 um (eight fingers), which keeps the followers'
   pole at 68 MHz against 62 MHz before and lifts the output by 28 mV, so
   the sinks gain headroom. The block draws 61 uA at typical (block
   testbench, schematic). The FGA and buffer together keep their -3 dB point
   (48.2 against 48.5 MHz) and their IM3 (-56.5 dBc), and the lowest output
   at slow rose from 0.284 to 0.315 V with the testbench's tones.

FGA gain at fast devices, 85 C and 1.08 V
   With the reworked vga2 the chain's top gain at the fast_hot_low crossing
   fell from 36.7 to 33.9 dB. Stage gains at 2 MHz from the ac deck of that
   run are vga1 13.6, vga2 13.8, FGA 7.9 and buffer -1.3 dB, against 16.2,
   15.4, 10.1 and -1.2 dB at typical. vga2's loop holds its output at 0.76 V
   there (0.73 V at typical, about 70 mV above the previous vga2's level),
   and with the FGA's output at 0.66 V its pair and cascodes are left about
   0.25 V, so the FGA loses 2.2 dB. At the slow sign-off corner the FGA
   gives 9.6 dB. vga2's reference also sets the part of its ib that comes
   from vdd less vref, so lowering it moves vga2's bottom gain at fast, and
   it was not changed in this build.

Chain gain over mismatch samples
   The ac bench run on five mismatch samples at typ (``signoff sim
   signoff/bomgain.toml ac --corner typ --samples 5``, outside the sign-off
   rows, which run ac without samples) gives a gain at vc = 0.8 V of 38.03
   to 41.28 dB and at vc = 0.3 V of -2.12 to +0.42 dB with the reworked
   vga2, against 39.21 to 41.55 dB and -3.40 to -1.59 dB with the previous
   vga2 on the same run. The spread grew by about 1 dB with vga2's short
   0.6u/0.5u quad fingers, and one sample's bottom is above 0 dB. The whole
   circuit's tone gain on the startup samples at typ reads 38.05 to
   41.36 dB. The gain plan holds both windows on every sample, which
   neither vga2 does yet.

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

DAC span above 25 mV with vga1 extracted
   With the 70-finger reference the extracted vga1 gave spans of 21.62 to
   25.99 mV over the four corners and five samples (offset bench, sign-off
   run), since the drawn vga1's Gm sits about 2 % below its schematic's. The
   reference went to 73 fingers (20.29 to 24.42 mV) and then to 72, which
   centres the window: 20.54 mV (cold sample 2) to 24.74 mV (slow sample 4),
   offset bench at every corner with five samples, vga1 extracted.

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

Bias and reset above their share
   The bias block drew 71 uA at typical and the power-on reset 9.5 uA,
   against 60 uA planned for both. The reset tap had its own pb unit into
   50 kOhm, and the vcm buffer ran on a 20 uA tail because a 10 uA tail gave
   12 mV under a 1 uA load. The reset tap now sits four 2.5 kOhm units above
   the regulator's sensed node, so vpr is 20/16 of the pin voltage, costs no
   branch and settles with the loop. The vcm buffer is a two-stage amplifier
   with a quarter-unit tail and a quarter-unit output sink (four stacked
   units each), a 2 pF Miller capacitor and a 40 kOhm zero resistor. Its
   loop has 72 deg of phase margin or more with a 1 pF load on the pin at
   every corner, and the vcm testbench gives 0.5 to 1.6 mV under 1 uA. The
   bias block now draws 48 uA at typical.

Reset comparator kick on the regulator's string
   With vpr taken straight from the top of the regulator's string, the
   power-on reset testbench stopped with a timestep too small at the
   reset comparator's trip (cold, 9.4 us into the 10 us ramp), and with
   0.1 pF on that node it stopped instead at the recovery from the supply
   dip (typical, 156 us). The comparator's switching reached the regulator
   through the string. The tap now reaches vpr through 40 kOhm with 0.1 pF
   to vss, and the testbench completes at every corner. It trips at 1.010
   to 1.020 V on the 10 us ramp, releases 1.5 to 3.2 us after the trip and
   1.4 to 3.0 us after vpr settles when IREF arrives 20 us late, as before.

vcm offset of the single-stage buffer
   The old buffer's diode-loaded output sat away from the replica by +4 mV
   at typical, -5.5 mV at cold and +7.7 mV at fast, because the mirror's
   drains differed. The two-stage buffer holds vcm within 0.1 mV of the
   replica at every corner, so vga1's current moves with it (about -26 uA
   at typical, +37 uA at cold and -66 uA at fast, operating point of the
   whole circuit).

DAC supply at 93 uA
   The replica ran with its upper gates at vcm + 67 mV and vcm, so its
   common mode sat 33 mV above vga1's, and its strings took a quarter of
   vga1's string current in three branches. The drive resistor is now split
   in two 3.35 kOhm halves with vcm at the centre, and the strings take an
   eighth of the current through eight stacked sinks over eight 5 kOhm
   units and eight 12.8 kOhm units. The replica's VBG now sits 2.5 % above
   the stand-in's at typical, against 4 % before. The span fell by 7 %, so
   the reference went from 72 to 68 fingers. The block draws 75 uA at
   typical (93 uA before), of which the replica quad alone takes about
   46 uA. The plan's 50 uA could not be met while the replica kept one
   vga1 finger per device at vga1's density; it now uses half a finger a
   device at the same density with a 2:1 mirror into the reference (entry
   on the supply current at minimum gain). The offset testbench gave the
   following spans on five samples with the full fingers (schematic):

   ================  ===================  =======================
   Corner            dac_span_mv          dac_span_max_mv
   ================  ===================  =======================
   typ               22.22 to 23.48       22.38 to 23.68
   slow              22.26 to 23.58       22.42 to 23.78
   cold              21.24 to 22.44       21.40 to 22.63
   fast              22.28 to 23.50       22.44 to 23.70
   ================  ===================  =======================

Offset search logic in ngspice
------------------------------

Time reversal in the Icarus co-simulation
   When ngspice rejected an analog step after the logic had advanced, the Icarus
   interface printed a time-reversal error, which voids a sign-off run. The
   logic's time precision is now 1 ns, which is far finer than its 2 MHz clock
   needs and larger than the step retractions seen.

Whole circuit and layout
------------------------

Gain of the stages moved with the corner by -3.4 and +3.0 dB
   The first cascoded stages kept a range of 42.4 to 43.1 dB at every corner,
   but the whole law moved by -3.4 dB at slow and +3.0 dB at fast (ac bench,
   schematic). The Gm quad's lower devices ran in weak inversion and the load
   quad was made of 0.3 um devices in moderate inversion, so their ratio was
   not a device ratio. The load quads are now built from the Gm quads'
   fingers at the same density and shift, and the FGA's pair and reference
   run together in weak inversion with degeneration. The spread fell to
   -2.1 and +0.6 dB at vc = 0.8 V. The slow corner still misses the 40 dB
   top, and the three attempts are recorded in the open items.

vga2's lower load devices off at minimum gain
   With the load quad at the Gm quad's density, vga2's lower load devices sit
   below threshold at x = -0.57 even without signal (about -24 mV of Vgs - Vt
   at typ, -42 mV at cold, vga block testbench), so the load acts as a diode
   pair and the IM3 at minimum gain fell to -25 to -36 dBc. vga1's own cascodes
   leave saturation at -20 C at minimum gain, which alone gives -26.7 dBc at
   vga1's output at cold. Halving vga2's fingers raised the typ figure to
   -36.8 dBc but cost 2.5 dB of top gain at slow, so it was not kept. This is
   open.

Extracted output wiring of vga1 halves the slow bandwidth
   The drawn vga1 carries about 410 fF on outp and 340 fF on outn (the
   extracted netlist of ``signoff extract``), against the 20 fF that the
   schematic estimated, because the outputs run along every channel and both
   side spines of the block. The chain bandwidth at slow fell from 9.1 MHz
   (schematic) to 6.5 MHz (vga1 extracted, ac bench). A dedicated short output
   route is the fix, and it is not drawn yet.

Supply current over its limit
   The whole circuit drew 1.668 mA at typ after ready (startup bench), against
   1.6 mA. An operating point at vc = 0.8 V split it into vga1 1.099 mA, vga2
   0.160, buffer 0.100, offset_dac 0.093, gain_control 0.084, bias 0.071, fga
   0.033 and gm_bias 0.018. vga1's PMOS diode carried 144 uA for a 3:1 mirror
   to the outputs. Its noise is common to both outputs, so it costs no
   differential noise, and the replica is now 1/12 of the Gm quad with a 1/24
   pair at x = 0 under a 6:1 mirror. Each buffer follower went from five to
   four nb units. The lower replica moved vga1's output common mode down by
   6.5 mV at slow, which took vga2's cm_shift from 18.8 to 20.1 mV there, so
   vga1's common-mode resistor is 1 % longer (19.85 mV). The supply is 1.574
   mA at typ (startup bench, vga1 extracted). Input noise stayed at 16.30
   nV/rtHz at slow. At slow the top gain fell from 38.73 to 38.70 dB, the
   bandwidth from 6.47 to 6.34 MHz and the minimum-gain IM3 from -29.3 to
   -27.9 dBc (ac and im3 benches, signoff sim, vga1 extracted), all rows that
   were already missed there.

Input noise at slow, fourth attempt
   With vga1's PMOS source degeneration 1.5 times longer (470 ohm, about
   200 mV at the outputs' current) the input noise at slow fell from 16.30 to
   15.71 nV/rtHz, but at cold the PMOS sources left saturation, vga1's output
   common mode moved 49 mV over vc and vga2's 35 mV, and the top gain at slow
   fell to 38.43 dB (noise and ac benches, vga1 extracted). It was not kept.
   The four attempts are 23.3 (first build), 16.6 (cascoded stages), 16.3
   (load quad of the Gm fingers) and 15.7 nV/rtHz (this one).

Calibration never started on a 100 us supply ramp
   On a 100 us ramp the reset released at 85 us, before the bench's clock
   started at 100 us, and ready never rose (startup bench, 100 us ramp, typ).
   The logic's registers had been put in their reset state only by a clock
   edge during the reset, because the power-on reset holds the reset line low
   from time 0 and the simulator sees no edge on it. The registers now start in
   their reset state, as the power-on reset holds them there in silicon.

Startup runs stopped on a 20 ns step limit
   To shorten CI, the startup bench's step limit went from 5 to 20 ns. The
   typical run gave the same figures (11.50 mV offset, 40.844 dB) in 8 % less
   CPU time, but in the fresh-clone sign-off run two of the 20 mismatch runs
   (typ sample 3 at 4.4 us and cold sample 1 at 40.5 us) stopped with a time
   step too small at the iref node. With the 5 ns limit both finish (6.96 and
   4.17 mV, 98 cycles, run from their sign-off decks), so the limit is 5 ns
   again.

Startup runs of 13 CPU minutes
   Each startup run took about 13 CPU minutes with vga1 extracted (12.8 at
   typ, signoff sim), so the 24 runs set most of CI's time. The step limit
   was not the cause: 50 ns in place of 5 ns saved 8 %. The project's
   reltol of 1e-4 and ngspice's trtol, which it lowers from 7 to 1 for the
   whole circuit when the logic's A devices are present, set the steps.
   With reltol 1e-3 and the KLU solver in the startup deck alone the typical
   run gives the same offset after calibration (11.339 against 11.338 mV)
   and tone gain (41.368 dB), and the 24 runs of every corner with five
   samples took 168 CPU minutes, 24 minutes on 8 cores (signoff sim, vga1
   extracted), about 7 CPU minutes a run against the 5 aimed at. In the
   first such run fast sample 4 stopped at iref with a time step too small
   at 3.8 us on the power-up; the deck now carries 1 pF on iref for the
   host's pad and wiring, and all 24 runs finish, with the worst offset
   after calibration at 8.50 mV as before. Keeping trtol at 7 as
   well (set xtrtol) brought the typical run to 4.8 CPU minutes, but in a
   run of every corner with five samples 3 of the first 10 runs (typ samples
   1 and 5, fast sample 1) stopped with a time step too small just after a
   clock edge, so trtol stays at 1. With trtol at 7, a step limit of 50 ns
   stopped at iref on the power-up at typ, and 25 ns took 0.03 dB off the
   tone, since the gear integration damps a 2 MHz sine at 60 points a
   period; the limit stays at 5 ns. The 50 ns run also showed that a
   transient that stops early still printed a figure: the supply current at
   minimum gain read 0 mA from an empty interval. The deck now quits with an error when the transient ends
   before its stop time, so such a run gives no figure and its rows fail.

Startup runs stopped inside a clock edge
   After vga1's cascodes went to L = 0.5 um, fast sample 1 of the startup
   bench stopped at 53.5 us, 0.3 ns into a 1 ns rising edge of the bench
   clock during the search, with a time step too small (fresh-clone sign-off
   run of bc41e14). With 2 ns edges that run finished, but cold sample 1
   stopped at 12.5006 us, 0.6 ns into a 2 ns edge (fresh-clone run of
   fd95036, stopped there). Both stops sit 30 % into an edge, on the step
   after 0.1 or 0.2 ns and then twice that, which carries the clock input
   through the threshold of its inverter in one step. The deck run with
   ngspice's debug output (set ngdebug) shows a NaN at iref in that Newton
   iteration, and every shorter step fails from there. The same fast sample
   run at 1.20 V, outside the sign-off corners, stopped at its first falling
   edge in the same way with KLU and with the sparse solver, and with rshunt
   = 1e12, abstol = 1e-13, vntol = 1e-7 or itl4 = 50; a 2 ns step limit
   moved the stop to 23.0 us, again 30 % into an edge. A second transient in
   the same deck cannot recover a stopped run, since Icarus's engine runs
   once in a process. With 200 ps edges the steps through an edge are tens
   of ps, and both runs finish: fast sample 1 with 99 cycles, 6.27 mV after
   calibration and 43.63 dB, as with 2 ns edges, a 4 ns step limit, chgtol
   = 1e-16 or the sparse solver, and cold sample 1 with 99 cycles, 6.07 mV
   and 43.00 dB (their decks from the sign-off runs, run alone). A host
   buffer (sg13g2_buf_1 on its own supply) on the clock also let both
   finish, but moved the tone gain by +1.2 and +1.4 dB and the supply by
   +20 uA, and was not kept. The clock has 200 ps edges, and in the
   fresh-clone sign-off run of 612b8c5 all 24 startup runs finish within 99
   cycles, at 12.3 mV or less after calibration.

Sign-off run past the two hours of CI
   The fresh-clone sign-off run of eeda4ee took 135 minutes (831 CPU
   minutes: spec 112 minutes, faults 21), and CI stops a run at two hours.
   Each of the 24 startup runs took 14 to 21 minutes: the 5 ns step limit
   held over all 88 us, ngspice held trtol at 1 for the logic's A devices,
   and the supply at vc = 0.3 V was read 20 us after the step. Every
   operating point of the ac bench (41 on the law) fails plain Newton and
   goes through gmin stepping, so an ac run took 8 to 9 minutes, and the
   faults rerun it at four corners.

   The startup bench now keeps trtol at 7 (xtrtol) and limits the step to
   50 ns. A sine on 1 pF holds the steps short by its truncation error where
   that limit would not do: at 16 MHz, steps near 5 ns, from the tone's
   start to the end of its window, since a 25 ns limit took 0.03 dB off the
   tone, and at 32 MHz over the power-up, since with 50 ns there cold
   samples 1 and 2 stopped at iref at 4.7 us with a time step too small,
   and with the 16 MHz pilot there the fast run stopped at 3.8 us. The
   supply at vc = 0.3 V is read 12 us after the step, where at typ the
   current was within 0.1 uA of its value at 16 us. At typ, trtol at 7 with
   the pilot over the tone took a run from 850 to 400 s of CPU time (decks
   from signoff sim's run folders, vga1 extracted, each beside other runs),
   and the final bench gives 99 cycles, 10.997 mV, 1.4660 and 1.7588 mA and
   41.3580 dB against 41.3583 dB with a 5 ns limit throughout.

   The ac bench skips the plain Newton attempt (option noopiter): the typ
   run took about 300 s against 476 s (each beside other runs), with the law
   within 1e-5 dB. KLU as well took it to 205 s, but at cold gmin stepping
   then failed at two points and source stepping gave them 0.38 and 0.34 dB
   more gain, so the solver stays the default one. Neither option shortened
   the clamp bench (762 and 786 s against 729 s at typ) or, with noopiter,
   the offset bench (125 against 123 s), which stay as they were.

   The fresh-clone sign-off run of 61b68d2 took 80 minutes (448 CPU
   minutes). All 24 startup runs finish, within 99 cycles and at 12.1 mV or
   less after calibration, in about 7 minutes each; the four clamp runs (13
   to 24 minutes) set the end of the spec check at 65 minutes, and the
   faults took 13 minutes more.

Supply trip of the power-on reset read at 0.756 V
   The por block testbench at ss, -20 C and 1.08 V printed a trip at 0.756 V
   on its 10 us ramp. The supply comparison read good for a moment while vpr
   was still rising (it settled 1.3 us later), and the reference check held the
   reset, which released at 12.6 us with the supply at 1.08 V, 4.3 us after vpr
   settled. The testbench now takes the trip at the comparison's last fall.

Bandwidth at slow with shorter PMOS sources
   vga1's PMOS output sources (432/2 um each) load its outputs with their
   drain and gate-drain capacitance. At the same W/L and finger width,
   288/1.33 um sources with a 48/1.33 um diode raised the chain bandwidth at
   slow from 6.34 to 6.65 MHz and at typ from 10.22 to 10.71 MHz, but the
   top gain at slow fell from 38.70 to 38.49 dB, vga2's common-mode shift at
   slow rose from 19.85 to 20.60 mV (limit 20) and the input noise at slow
   from 16.30 to 16.40 nV/rtHz (ac and noise benches, vga1 extracted). It was
   not kept. With vga1 on its schematic, that is with no drawn wiring at all,
   the chain reaches 8.98 MHz at slow (ac bench, --schematic), so a shorter
   output route alone cannot reach 10 MHz there either.

   Two more attempts on the extracted vga1 followed. Cascodes of 126/1 um
   (Gm side) and 72/1 um (load side) in place of 180/1 and 90/1 um gave
   6.58 MHz at slow, with the top gain at slow up from 38.70 to 38.87 dB and
   vga2's common-mode shift down to 18.45 mV, but the minimum-gain IM3 at
   slow fell from -27.9 to -27.2 dBc and the noise rose to 16.32 nV/rtHz. The
   smaller cascodes and the shorter PMOS sources together gave 6.93 MHz and
   38.66 dB at slow. Neither was kept, since each leaves the row far from
   10 MHz and was not run through the whole sign-off. The bandwidth at slow
   needs more current in vga1's load for the same output capacitance, which
   the supply limit does not leave.

Power-on reset asserted again during calibration
   With every block's pb gates on it, the pb regulator of the bias block
   oscillated, vpr swung between 0.35 and 0.66 V, and the reset fell again at
   9.4 us (startup bench, typ). The regulator's dominant capacitor went from
   2 to 8 pF.

Miller capacitors of the control loops
   The V-to-I loops were compensated by ideal 1 pF capacitors. They are now
   cap_cmim of 26 by 26 um.

Offset budget with the decision noise
   The noise bench integrates the .noise spectrum at the comparator's latch
   input from 1 kHz to 1 GHz while calibrating (calibrate high, comparator on,
   latch in reset): 32 mV rms at typ and 27 to 33 mV over the corners, which
   is 2.2 to 2.9 mV rms referred to the chain output after the preamplifier's
   gain of 9.4 to 12.3. ngspice's transient devices are silent, so this is an
   estimate from .noise and not a figure of the startup runs. With nine votes
   a bit, three times the voted share (3 sigma over the square root of 9) is
   the same 2.2 to 2.9 mV, against the 2.5 mV of the budget. The budget then
   reads: half an LSB with the span at 26.0 mV and the gain at 41.4 dB, 11.8
   mV; comparator offset, three sigma of 0.34 mV referred to the output, about
   1 mV; decision noise 2.9 mV; the gain mismatch between calibration and the
   run (0.070 dB at most) times a raw offset of 0.34 V at most, 2.7 mV; in all
   18.4 mV against the 25 mV limit. The simulated offset_calibrated figure
   already holds every term but the decision noise, so the estimate adds
   2.9 mV to its worst sample.
