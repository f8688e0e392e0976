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

The ac and vga1_stage runs are from this build, with vga1's cascodes at
0.5 um, by ``signoff sim benches/crossings/crossings.toml ac vga1_stage
--samples 0``. The loop and cm_loop runs and the clamp run at ff_wcs are
from the build before, with the flat vga2, vga1's turned load bypass and
the 2.25 um tail feed of gain_control, each by ``signoff sim
benches/crossings/crossings.toml BENCH --corner CORNER --samples 0 -j 1``.
The clamp runs at the other three crossings and
the vcm, offset and por rows are from the build before (vga2's rework,
gain_control's new x scale and the trims of bias, buffer and offset_dac),
and the comparator and gm_bias rows and the four runs in the second table
are from the corners build with its 72-finger DAC reference. Their blocks
were not changed apart from the bias trim, and they were not run again.

Results
-------

==============================  =================  =================  =================  =================
Figure                          slow_cold          fast_hot_low       ss_bcs             ff_wcs
==============================  =================  =================  =================  =================
ac gain at vc 0.8 / 0.3 V       41.36 / -0.95 dB   35.79 / -2.27 dB   38.60 / -1.56 dB   42.70 / +0.12 dB
ac bandwidth                    13.1 MHz           5.31 MHz           6.50 MHz           14.5 MHz
ac droop at vc 0.8 V            0.09 dB            1.47 dB            0.84 dB            0.24 dB
ac cal_gain_delta_db            0.038 dB           0.064 dB           0.071 dB           0.039 dB
ac cm_shift vga1 / vga2 / fga   17.0 / 12.6 / 1.0  11.1 / 2.0 / 0.1   3.6 / 1.0 / 0.1    23.2 / 16.6 / 1.1
loop phase margin, loop gain    54.5 deg, 60.6 dB  54.6 deg, 34.1 dB  55.3 deg, 40.7 dB  52.3 deg, 62.1 dB
cm_loop (vga2) margin, gain     64.2 deg, 42.2 dB  74.3 deg, 33.3 dB  71.0 deg, 40.0 dB  48.2 deg, 62.6 dB
clamp gain_top_db, steps        43.66 dB, 0 (*)    36.68 dB, 0 (*)    39.06 dB, 0 (*)    46.57 dB, 0
vcm, shift under 1 uA           0.539 V, 0.9 mV    0.400 V, 1.2 mV    0.476 V, 1.4 mV    0.463 V, 0.6 mV
offset dac_span / max           21.83 / 22.01 mV   22.96 / 23.14 mV   23.06 / 23.24 mV   22.76 / 22.94 mV
por vdd_trip_a, vdd_trip_b      1.018 V, 1.003 V   1.006 V, 0.994 V   1.022 V, 1.001 V   1.011 V, 0.998 V
vga1_stage stage_gain_db        16.98 dB           15.64 dB           16.04 dB           17.38 dB
gm_bias settle_us (earlier)     0                  0                  0                  0
comparator offset_mv (earlier)  0.060              0.010              0.010              0.060
==============================  =================  =================  =================  =================

The common-mode shifts are in mV over vc = 0.3 to 0.8 V. Figures marked (*)
are from the build before. vga1_stage runs
vga1 alone at x = +0.57, its bias before the new x scale.

==========================================  ================================================================================================  ================================================================================
Run                                         Command                                                                                           Result
==========================================  ================================================================================================  ================================================================================
gm_bias, 10 us supply ramp                  ``signoff sim signoff/bomgain.toml gm_bias --corner typ --at tramp=10e-6 -j 1``                   settle_us 0, 18.05 uA
gm_bias, 100 us supply ramp                 ``signoff sim signoff/bomgain.toml gm_bias --corner typ --at tramp=100e-6 -j 1``                  settle_us 0, 18.05 uA
whole circuit, 100 us supply ramp           ``signoff sim signoff/bomgain.toml startup --corner typ --samples 0 --at ramp=100e-6 -j 1``       reset released at 85.0 us, ready at 149.0 us, offset 11.4 mV, 40.84 dB, 1.574 mA
whole circuit, IREF 20 us after the supply  ``signoff sim signoff/bomgain.toml startup --corner typ --samples 0 --at iref_delay=25e-6 -j 1``  reset released at 29.4 us, ready at 78.5 us, 98 cycles, offset 11.5 mV, 40.84 dB
==========================================  ================================================================================================  ================================================================================

On the 100 us ramp the reset releases at 85 us, before the bench's clock
starts at the end of the ramp (100 us), so the startup bench's cycle count,
taken from the release of the reset, reads 128 although the search itself
takes its 99 cycles from the first clock edge. This run first found that the
logic never left an unknown state when no clock edge fell during the reset,
which is mended in offset_search (design notes, Whole circuit and layout).

slow_cold is the cold sign-off corner again and agrees with it, and every
block's supply trip, start-up, loop and comparator hold at every crossing.
The misses met here are:

- fast_hot_low: the chain's top gain is 35.8 dB, its range 38.1 dB (row
  gain_range_hot_fast_low), its bandwidth 5.3 MHz and its droop at
  vc = 0.8 V 1.47 dB.
  vga1's output common mode sits near 0.56 V there, where its cascodes
  leave saturation, and the FGA loses 2.2 dB because vga2's output sits at
  0.76 V (design notes, FGA gain at fast devices, 85 C and 1.08 V). vga1
  alone gives 15.64 dB at x = +0.57.
- ss_bcs: the top gain is 38.6 dB, the bandwidth 6.5 MHz, the droop
  0.84 dB and the gain at vc = 0.3 V -1.56 dB, below the -1.5 dB floor,
  the causes of the slow sign-off corner.
- ff_wcs: the gain at vc = 0.3 V is +0.12 dB, above 0 dB, the gain at
  vc = 0.8 V 42.70 dB, above the 42.5 dB of the top window, and vga1's
  output common mode moves 23.2 mV over vc. The largest gain for vc up to
  vdd is 46.57 dB, above the 46 dB of the clamp row (46.91 dB in the build
  before). vga2's range widens at fast
  through the part of its ib that follows vdd, and ff_wcs has both the
  fast models and the high passives' drops.

None of these is mended yet. Each stands in the open items.
