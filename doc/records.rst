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
the difference to 0.5 dB. Figures from the model bench of one ``signoff
run signoff/bomgain.toml`` on this version (a run of ``.ci/run`` on a fresh
clone; a second such run gave the same figures):

=======  ===========  ================  ==========
Corner   Model, dB    Transistors, dB   Error, dB
=======  ===========  ================  ==========
typ      19.710       19.693            0.018
slow     18.417       18.377            0.040
cold     19.584       19.574            0.010
fast     20.579       20.562            0.017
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
``build/records/CORNER``. The figures below are from one run of
``model/records.py`` on this version with the four parameter files that the
model bench of that sign-off run wrote, which is what ``make
records-corners`` runs after its own model bench runs.

Gain law
--------

The gain at 2 MHz is swept over vc from 0.3 V to 0.8 V in 1 mV steps, and the
law error is the largest distance of the gain in dB from its least-squares
line over those 501 points.

=======  ==============  ==============  ===============  ===========
Corner   At 0.3 V, dB    At 0.8 V, dB    Slope, dB/V      Error, dB
=======  ==============  ==============  ===============  ===========
typ      -1.99           40.79           80.9             1.37
slow     -3.45           38.70           79.9             1.64
cold     -2.25           40.91           81.7             1.31
fast     -0.28           41.38           78.5             1.22
=======  ==============  ==============  ===============  ===========

The model's gain lies within 0.14 dB of the ac bench's transistor gain at
every 50 mV point at typ. On the ac bench's eleven points the model's law
error is 1.01 dB against 1.17 dB on the transistors. The 1 mV sweep weights
the ends of the range less than eleven points do, so its error is larger, and
at slow it exceeds the row's 1.5 dB. The row itself is judged on the
transistors at 50 mV steps, where slow gives 1.41 dB.

Bandwidth against vc
--------------------

The -3 dB frequency is taken against the gain at 200 kHz, as in the ac bench.

=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
vc, V    0.30   0.35   0.40   0.45   0.50   0.55   0.60   0.65   0.70   0.75   0.80
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
typ      32.6   32.3   31.8   31.0   29.9   28.2   25.9   23.0   19.4   15.5   11.6
slow     24.2   23.5   22.5   21.3   19.9   18.2   16.2   14.1   11.9   9.7    7.7
cold     33.6   33.6   33.4   33.1   32.5   31.6   30.1   27.8   24.5   20.3   15.5
fast     40.3   40.3   40.0   39.6   38.7   37.4   35.4   32.4   28.2   22.9   17.2
=======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

Bandwidths are in MHz. This record misses. At vc = 0.8 V the model's
bandwidth lies 7 to 21 % above the transistors' (10.2, 6.34, 14.5 and
15.0 MHz at typ, slow, cold and fast). The model has one pole a stage, taken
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
0.3 V, 25 mV   -56.3    -52.5    -73.8    -58.6
0.3 V, 50 mV   -44.3    -40.5    -78.3    -46.6
0.3 V, 100 mV  -32.4    -28.9    -35.0    -34.7
0.3 V, 200 mV  -21.0    -18.6    +13.9    -23.2
0.8 V, 25 mV   -81.2    -84.5    -78.4    -79.2
0.8 V, 50 mV   -69.4    -72.1    -66.7    -67.4
0.8 V, 100 mV  -58.2    -59.0    -56.5    -56.3
0.8 V, 200 mV  -51.3    -43.5    -69.2    -50.6
=============  =======  =======  =======  =======

The cubic terms are fitted to each stage's DC transfer curve over twice its
input tone for 100 mV tones at the output, so the 100 mV rows are the fitted
case. There the model gives -32.4, -28.9 and -34.7 dBc at vc = 0.3 V at typ,
slow and fast against -33.9, -27.9 and -38.1 dBc on the transistors, and
-58.2 and -59.0 dBc at vc = 0.8 V at typ and slow against -59.7 and
-58.2 dBc. At cold and vc = 0.3 V the model misses. It gives -35.0 dBc where
the transistors give -26.5 dBc, so cubic terms fitted to DC transfer curves
do not capture the distortion of that corner at minimum gain. Below 100 mV at
cold the model's IM3 falls by far more than the 12 dB of a halving of the
level (-35.0 to -78.3 dBc from 100 to 50 mV), which shows that the stages'
cubic terms partly cancel. At 200 mV the cubic is used beyond its fit, and at cold and
vc = 0.3 V it folds the weaker tone down to 20 mV, so the +13.9 dBc there
and the 200 mV rows in general are no figures of the circuit.
