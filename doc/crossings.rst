Crossings of the corners
========================

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow and that the sign-off corners do not hold.
The runs use ``benches/crossings/crossings.toml``, whose corners are below,
with vga1 extracted from its layout, and the runner
``benches/crossings/run.sh`` (``make crossings``), which writes each run's
folder and ``build/crossings/summary.txt``. Every figure here is from one run
of that runner on the schematic of every block but vga1, with no mismatch
sample.

============  =======  =====  ===========  ========
Corner        Process  vdd    Temperature  Passives
============  =======  =====  ===========  ========
slow_cold     ss       1.08   -20 C        wcs
fast_hot_low  ff       1.08   85 C         bcs
ss_bcs        ss       1.08   85 C         bcs
ff_wcs        ff       1.32   -20 C        wcs
============  =======  =====  ===========  ========

The run was stopped after 21 of its 40 runs, while the clamp deck ran at
ss_bcs, to free the machine for the sign-off run. The rest of ss_bcs, all of
ff_wcs, the 10 us and 100 us supply ramps of gm_bias, and the whole-circuit
startup with a 100 us supply ramp and with IREF 20 us late were not run, and
stand in the open items.

Results
-------

=============================  ===================  =====================  ==================
Figure                         slow_cold            fast_hot_low           ss_bcs
=============================  ===================  =====================  ==================
ac gain at vc 0.8 / 0.3 V      41.04 / -2.44 dB     36.78 / -2.07 dB       38.25 / -3.56 dB
ac bandwidth                   14.9 MHz             5.27 MHz               6.08 MHz
ac cal_gain_delta_db           0.043 dB             0.068 dB               0.078 dB
loop phase margin, loop gain   53.8 deg, 63.1 dB    51.5 deg, 36.3 dB      52.8 deg, 52.5 dB
clamp gain_top_db, steps       43.98 dB, 0          39.23 dB, 0            not run
vcm, shift under 1 uA          0.533 V, 4.4 mV      0.405 V, 5.1 mV        not run
gm_bias settle_us (1 us ramp)  0                    0                      not run
offset dac_span / max          22.24 / 22.43 mV     25.08 / 25.28 mV       not run
comparator offset_mv           0.060                0.010                  not run
por vdd_trip_a, vdd_trip_b     0.756 V, 1.002 V     1.002 V, 0.991 V       not run
vga1_stage stage_gain_db       16.78 dB             15.10 dB               not run
=============================  ===================  =====================  ==================

slow_cold is the cold sign-off corner again and agrees with it. The failures
met here are:

- fast_hot_low: the chain's top gain falls to 36.8 dB and its bandwidth to
  5.3 MHz, and the DAC span's upper side reaches 25.3 mV. Fast devices at
  85 C and 1.08 V leave vga1's output common mode at 0.56 V, where its
  cascodes leave saturation, and the extracted output wiring adds to the
  pole. The V-to-I loop keeps 51.5 deg but only 36.3 dB of loop gain.
- ss_bcs: the top gain is 38.2 dB and the bandwidth 6.1 MHz, the same
  bandwidth cause as the slow sign-off corner.
- por at slow_cold: case a of the block testbench printed vdd_trip_a =
  0.756 V, against 1.00 V in case b. It is not examined yet.

None of these is mended yet. Each stands in the open items.
