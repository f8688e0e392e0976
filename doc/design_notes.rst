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
   Self-cascode pairs (about 0.7 %/100 mV) now serve the IREF input and the
   current conversions.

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
   lets it settle at 55 % of the ramp. The comparison itself still has no
   guard of its own against a reference that comes up slower than vdd/2, which
   stays open.

Offset search logic in ngspice
------------------------------

Time reversal in the Icarus co-simulation
   When ngspice rejected an analog step after the logic had advanced, the Icarus
   interface printed a time-reversal error, which voids a sign-off run. The
   logic's time precision is now 1 ns, which is far finer than its 2 MHz clock
   needs and larger than the step retractions seen.
