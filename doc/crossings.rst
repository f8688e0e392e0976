Crossings of the corners
========================

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow and that the sign-off corners do not hold.
The block runs use ``benches/crossings/crossings.toml``, whose corners are
below, with vga1 extracted from its layout. The supply-ramp and late-IREF runs
use ``signoff/bomgain.toml`` at the typical corner. The runner
``benches/crossings/run.sh`` (``make crossings``, ``JOBS=4 make crossings`` for
four runs at once) writes each run's folder and log under ``build/crossings``
and the figures to ``build/crossings/summary.txt``. Every figure here is from
one run on the schematic of every block but vga1, with no mismatch sample.

============  =======  =====  ===========  ========
Corner        Process  vdd    Temperature  Passives
============  =======  =====  ===========  ========
slow_cold     ss       1.08   -20 C        wcs
fast_hot_low  ff       1.08   85 C         bcs
ss_bcs        ss       1.08   85 C         bcs
ff_wcs        ff       1.32   -20 C        wcs
============  =======  =====  ===========  ========

The block runs came from ``JOBS=4 make crossings`` on the circuits of the
commit that sets the DAC reference to 72 fingers, but with the earlier
70-finger reference. The offset deck was then run again at each crossing
with 72 fingers (``signoff sim benches/crossings/crossings.toml offset
--corner CORNER --samples 0 -j 1 --out build/crossings/offset-CORNER``), and
the table gives those spans. The gm_bias ramps and the two whole-circuit runs
were run again by their own commands below, the latter with the final
offset_search and the startup deck's earlier 5 ns step limit.

Results
-------

=============================  =================  =================  =================  =================
Figure                         slow_cold          fast_hot_low       ss_bcs             ff_wcs
=============================  =================  =================  =================  =================
ac gain at vc 0.8 / 0.3 V      41.06 / -2.45 dB   36.67 / -2.19 dB   38.24 / -3.61 dB   41.16 / +0.54 dB
ac bandwidth                   14.5 MHz           5.16 MHz           5.97 MHz           16.1 MHz
ac cal_gain_delta_db           0.043 dB           0.067 dB           0.077 dB           0.042 dB
ac cm_shift vga1 / vga2 / fga  15.4 / 16.8 / 1.4  6.3 / 12.0 / 1.0   2.8 / 22.7 / 2.1   26.8 / 3.0 / 0.2
loop phase margin, loop gain   53.8 deg, 63.1 dB  51.5 deg, 36.3 dB  52.8 deg, 52.5 dB  51.0 deg, 61.2 dB
clamp gain_top_db, steps       44.00 dB, 0        39.10 dB, 0        40.88 dB, 0        44.71 dB, 0
vcm, shift under 1 uA          0.533 V, 4.4 mV    0.405 V, 5.1 mV    0.473 V, 5.5 mV    0.471 V, 4.2 mV
gm_bias settle_us (1 us ramp)  0                  0                  0                  0
offset dac_span / max          21.63 / 21.81 mV   24.41 / 24.60 mV   23.61 / 23.80 mV   22.87 / 23.05 mV
comparator offset_mv           0.060              0.010              0.010              0.060
por vdd_trip_a, vdd_trip_b     1.015 V, 1.002 V   1.002 V, 0.991 V   1.018 V, 0.998 V   1.008 V, 0.996 V
vga1_stage stage_gain_db       16.82 dB           14.97 dB           15.75 dB           17.17 dB
=============================  =================  =================  =================  =================

The common-mode shifts are in mV over vc = 0.3 to 0.8 V.

=============================================  ==========================================================================================  =========================================================================
Run                                            Command                                                                                     Result
=============================================  ==========================================================================================  =========================================================================
gm_bias, 10 us supply ramp                     ``signoff sim signoff/bomgain.toml gm_bias --corner typ --at tramp=10e-6 -j 1``             settle_us 0, 18.05 uA
gm_bias, 100 us supply ramp                    ``signoff sim signoff/bomgain.toml gm_bias --corner typ --at tramp=100e-6 -j 1``            settle_us 0, 18.05 uA
whole circuit, 100 us supply ramp              ``signoff sim signoff/bomgain.toml startup --corner typ --samples 0 --at ramp=100e-6 -j 1``  reset released at 85.0 us, ready at 149.0 us, offset 11.4 mV, 40.84 dB, 1.574 mA
whole circuit, IREF 20 us after the supply     ``signoff sim signoff/bomgain.toml startup --corner typ --samples 0 --at iref_delay=25e-6 -j 1``  reset released at 29.4 us, ready at 78.5 us, 98 cycles, offset 11.5 mV, 40.84 dB
=============================================  ==========================================================================================  =========================================================================

On the 100 us ramp the reset releases at 85 us, before the bench's clock
starts at the end of the ramp (100 us), so the startup bench's cycle count,
taken from the release of the reset, reads 128 although the search itself
takes its 99 cycles from the first clock edge. This run first found that the
logic never left an unknown state when no clock edge fell during the reset,
which is mended in offset_search (design notes, Whole circuit and layout).

slow_cold is the cold sign-off corner again and agrees with it, and every
block's supply trip, start-up, loop and comparator hold at every crossing.
The misses met here are:

- fast_hot_low: the chain's top gain falls to 36.7 dB and its bandwidth to
  5.2 MHz. Fast devices at 85 C and 1.08 V leave vga1's output common mode
  near 0.56 V, where its cascodes leave saturation, and the extracted output
  wiring adds to the pole. The V-to-I loop keeps 51.5 deg but only 36.3 dB of
  loop gain.
- ss_bcs: the top gain is 38.2 dB and the bandwidth 6.0 MHz, the same
  causes as at the slow sign-off corner, and vga2's output common mode moves
  22.7 mV over vc.
- ff_wcs: the gain at vc = 0.3 V is +0.54 dB, above 0 dB, and vga1's output
  common mode moves 26.8 mV over vc.

None of these is mended yet. Each stands in the open items.
