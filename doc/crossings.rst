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

The block runs of this build (ac, loop, cm_loop, clamp, vcm, offset, por and
vga1_stage) were run after vga2's rework, gain_control's new x scale and the
trims of bias, buffer and offset_dac, each by
``signoff sim benches/crossings/crossings.toml BENCH --corner CORNER
--samples 0 -j 1``. The comparator and gm_bias rows and the four runs in the
second table are from the earlier build (the corners build with its 72-finger
DAC reference), since their blocks were not changed apart from the bias
trim, and were not run again.

Results
-------

=============================  =================  =================  =================  =================
Figure                         slow_cold          fast_hot_low       ss_bcs             ff_wcs
=============================  =================  =================  =================  =================
ac gain at vc 0.8 / 0.3 V      40.79 / -0.97 dB   33.94 / -2.56 dB   36.81 / -1.93 dB   42.20 / +0.10 dB
ac bandwidth                   16.3 MHz           7.17 MHz           9.02 MHz           17.6 MHz
ac droop at vc 0.8 V           0.57 dB            0.62 dB            0.11 dB            0.30 dB
ac cal_gain_delta_db           0.037 dB           0.057 dB           0.064 dB           0.038 dB
ac cm_shift vga1 / vga2 / fga  17.7 / 12.9 / 1.1  9.4 / 2.4 / 0.2    3.0 / 1.4 / 0.1    22.7 / 16.3 / 1.1
loop phase margin, loop gain   55.0 deg, 63.8 dB  55.1 deg, 41.7 dB  55.9 deg, 51.7 dB  52.7 deg, 63.7 dB
cm_loop (vga2) margin, gain    64.7 deg, 42.2 dB  72.1 deg, 33.3 dB  69.7 deg, 40.0 dB  51.1 deg, 62.6 dB
clamp gain_top_db, steps       43.66 dB, 0        36.68 dB, 0        39.06 dB, 0        46.91 dB, 0
vcm, shift under 1 uA          0.539 V, 0.9 mV    0.400 V, 1.2 mV    0.476 V, 1.4 mV    0.463 V, 0.6 mV
offset dac_span / max          21.83 / 22.01 mV   22.96 / 23.14 mV   23.06 / 23.24 mV   22.76 / 22.94 mV
por vdd_trip_a, vdd_trip_b     1.018 V, 1.003 V   1.006 V, 0.994 V   1.022 V, 1.001 V   1.011 V, 0.998 V
vga1_stage stage_gain_db       16.82 dB           14.97 dB           15.75 dB           17.17 dB
gm_bias settle_us (earlier)    0                  0                  0                  0
comparator offset_mv (earlier) 0.060              0.010              0.010              0.060
=============================  =================  =================  =================  =================

The common-mode shifts are in mV over vc = 0.3 to 0.8 V. vga1_stage runs
vga1 alone at x = +0.57, its bias before the new x scale.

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

- fast_hot_low: the chain's top gain falls to 33.9 dB (36.7 dB in the
  earlier build) and its bandwidth to 7.2 MHz (5.2 MHz). vga1's output
  common mode sits near 0.56 V, where its cascodes leave saturation, and
  the FGA loses 2.2 dB because vga2's output now sits at 0.76 V there
  (design notes, FGA gain at fast devices, 85 C and 1.08 V). vga1 alone
  gives 14.97 dB at x = +0.57, under the 15 dB of its sign-off row, which
  is held at the four sign-off corners only.
- ss_bcs: the top gain is 36.8 dB and the bandwidth 9.0 MHz, the causes of
  the slow sign-off corner.
- ff_wcs: the gain at vc = 0.3 V is +0.10 dB, above 0 dB (+0.54 dB in the
  earlier build), vga1's output common mode moves 22.7 mV over vc, and the
  largest gain for vc up to vdd is 46.9 dB, above the 46 dB of the clamp row
  (44.7 dB in the earlier build). vga2's range now widens at fast through
  the part of its ib that follows vdd, and ff_wcs has both the fast models
  and the high passives' drops.

None of these is mended yet. Each stands in the open items.
