Records on the model
====================

The chain model (``model/bomgain.va``, compiled by OpenVAF with ``make model``)
states the chain's equations: x from vc through the divider and the clamped
V-to-I law, or from the calibration tap while cal is high, each VGA stage's
gain k (1+x)/(1-x)/(1+eps) with eps zero at x = 0, the FGA and buffer gains,
one pole a stage, a cubic term a stage, white input noise at the inputs of
vga1, vga2 and the FGA, and the input offset with the DAC's correction
dac_lsb (code - 128 + rnd/2). Its parameters come from block runs at one
corner, made by the model bench of ``signoff/bomgain.toml``
(``model/characterise.py`` with the decks under ``model/decks``), which
simulate the same cells as the sign-off, with vga1 extracted from its layout.
``model/typ.params`` holds the typical corner's parameters and is written by
``make model-params``.

The records below run on the model alone, so every figure in them is a model
figure. Transistor figures quoted beside them come from the sign-off benches
(vga1 extracted, every other block on its schematic).

Model against the transistors
-----------------------------

The model bench compares the model's gain at 2 MHz with bomgain_core's in the
benches' fixture, vc at 0.55 V through 10 kOhm. The row model_agreement holds
the difference to 0.5 dB. Figures from ``signoff sim signoff/bomgain.toml
model --corner CORNER`` on this version, one corner at a time:

=======  ===========  ================  ==========
Corner   Model, dB    Transistors, dB   Error, dB
=======  ===========  ================  ==========
typ      19.729       19.712            0.017
slow     18.428       18.390            0.038
cold     19.573       19.564            0.009
fast     20.647       20.625            0.022
=======  ===========  ================  ==========

A run takes about 70 s of CPU at typ, most of it in the vga1 deck.

Commands
--------

The records at the typical parameters::

    make records

The same at every corner, after one model bench run at each of slow, cold
and fast for their parameters (about 4 CPU minutes)::

    make records-corners

Both write ``build/records/records.txt`` and each run's deck and log under
``build/records/CORNER``. The figures below are from one run of ``make
records-corners`` on this version.

Gain law
--------

The gain at 2 MHz is swept over vc from 0.3 V to 0.8 V in 1 mV steps, and the
law error is the largest distance of the gain in dB from its least-squares
line over those 501 points.

=======  ==============  ==============  ===============  ===========
Corner   At 0.3 V, dB    At 0.8 V, dB    Slope, dB/V      Error, dB
=======  ==============  ==============  ===============  ===========
typ      -1.93           40.80           80.8             1.36
slow     -3.40           38.73           79.8             1.62
cold     -2.24           40.89           81.7             1.31
fast     -0.14           41.39           78.2             1.21
=======  ==============  ==============  ===============  ===========

The model's gain lies within 0.14 dB of the ac bench's transistor gain at
every 50 mV point at typ. On the ac bench's eleven points the model's law
error is 1.01 dB against 1.16 dB on the transistors. The 1 mV sweep weights
the ends of the range less than eleven points do, so its error is larger, and
at slow it exceeds the row's 1.5 dB. The row itself is judged on the
transistors at 50 mV steps, where slow gives 1.39 dB.

Bandwidth against vc
--------------------

The -3 dB frequency is taken against the gain at 200 kHz, as in the ac bench.

=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
vc, V    0.30   0.35   0.40   0.45   0.50   0.55   0.60   0.65   0.70   0.75   0.80
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
typ      35.3   34.9   34.3   33.3   31.9   30.0   27.4   24.0   20.1   15.9   11.9
slow     26.1   25.2   24.1   22.8   21.1   19.2   17.0   14.7   12.3   10.0   7.8
cold     36.2   36.2   36.0   35.6   34.9   33.8   32.0   29.4   25.7   21.0   15.9
fast     43.5   43.4   43.1   42.5   41.5   40.0   37.6   34.1   29.3   23.6   17.6
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

Bandwidths are in MHz. This record misses. At vc = 0.8 V the model's
bandwidth lies 10 to 21 % above the transistors' (10.4, 6.47, 14.9 and
15.3 MHz at typ, slow, cold and fast). The model has one pole a stage, taken
3 dB below the stage's gain at 2 MHz, and its gain is flat below 2 MHz, while
vga1 on transistors loses 0.7 dB between 200 kHz and 2 MHz at maximum gain at
typ, which moves the transistors' -3 dB point, taken against the gain at
200 kHz, down. The trend over vc and the
order of the corners are the transistors', but the model's bandwidth is
optimistic and must not stand in for the bandwidth row.

IM3 against tone level
----------------------

Two tones at 2.0 and 2.1 MHz are set to the level shown at the output (peak
differential, each tone), through the model's gain at 2 MHz, and IM3 is the
worse third-order product against the weaker tone over the last 10 us of a
22 us run (``benches/post/im3.py``).

=============  =======  =======  =======  =======
IM3, dBc       typ      slow     cold     fast
=============  =======  =======  =======  =======
0.3 V, 25 mV   -56.3    -52.5    -75.9    -58.4
0.3 V, 50 mV   -44.3    -40.5    -71.4    -46.4
0.3 V, 100 mV  -32.5    -28.9    -35.0    -34.5
0.3 V, 200 mV  -21.0    -18.6    +12.1    -23.0
0.8 V, 25 mV   -81.2    -82.5    -78.2    -79.2
0.8 V, 50 mV   -69.4    -70.2    -66.6    -67.3
0.8 V, 100 mV  -58.2    -57.3    -56.4    -56.3
0.8 V, 200 mV  -51.2    -42.3    -70.3    -50.6
=============  =======  =======  =======  =======

The cubic terms are fitted to each stage's DC transfer curve over twice its
input tone for 100 mV tones at the output, so the 100 mV rows are the fitted
case. There the model gives -32.5, -28.9 and -34.5 dBc at vc = 0.3 V at typ,
slow and fast against -34.2, -29.3 and -37.6 dBc on the transistors, and
-58.2 and -57.3 dBc at vc = 0.8 V at typ and slow against -59.7 and
-57.1 dBc. At cold and vc = 0.3 V the model misses. It gives -35.0 dBc where
the transistors give -26.8 dBc, so cubic terms fitted to DC transfer curves
do not capture the distortion of that corner at minimum gain. Below 100 mV at
cold the model's IM3 falls by far more than 12 dB for each halving of the
level, which shows that the stages' cubic terms partly cancel. At 200 mV the cubic is used beyond its fit, and at cold and
vc = 0.3 V it folds the weaker tone down to 24 mV, so the +12.1 dBc there
and the 200 mV rows in general are no figures of the circuit.
