"""Third-order intermodulation of a two-tone transient, from its spectrum.

Usage: python3 benches/post/im3.py NAME=FILE [NAME=FILE ...]

Each FILE holds the columns time and vout (wrdata, linearized). The last
window of one period of the tone spacing is taken, so both tones and both
third-order products fall on exact bins. Prints NAME = IM3 in dBc, the worse
product against the weaker tone, and NAME_tone_mv, the weaker tone's peak.
"""

import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from columns import MeasureError, read, run  # noqa: E402

TONE_LOW = 2.0e6
TONE_HIGH = 2.1e6


def tone_amplitudes(time, signal, frequencies, spacing):
    """Peak amplitude of each frequency over the last whole period of the spacing."""
    time, signal = numpy.asarray(time), numpy.asarray(signal)
    step = numpy.diff(time)
    if len(time) < 16 or numpy.any(step <= 0) or numpy.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("the samples are not uniform in time (linearize before wrdata)")
    window = 1.0 / spacing
    count = int(round(window / step.mean()))
    if count > len(time) or count < 8:
        raise MeasureError(f"the run holds {time[-1] - time[0]:.3g} s, less than the window of {window:.3g} s")
    part = signal[-count:] - signal[-count:].mean()
    spectrum = numpy.fft.rfft(part) * 2.0 / count
    amplitudes = []
    for frequency in frequencies:
        index = frequency * window
        if abs(index - round(index)) > 1e-6:
            raise MeasureError(f"{frequency:g} Hz is not on a bin of the window")
        amplitudes.append(abs(spectrum[int(round(index))]))
    return amplitudes


def im3_dbc(time, signal, low=TONE_LOW, high=TONE_HIGH):
    """(IM3 in dBc, weaker tone's peak amplitude)."""
    spacing = high - low
    products = (2 * low - high, 2 * high - low)
    tone_low, tone_high, product_low, product_high = tone_amplitudes(time, signal, (low, high, *products), spacing)
    weaker = min(tone_low, tone_high)
    if weaker <= 0:
        raise MeasureError("a tone is missing from the signal")
    worse = max(product_low, product_high, 1e-30 * weaker)
    return 20 * math.log10(worse / weaker), weaker


def main(arguments):
    if not arguments:
        raise MeasureError("usage: im3.py NAME=FILE [NAME=FILE ...]")
    for argument in arguments:
        name, _, path = argument.partition("=")
        if not name or not path:
            raise MeasureError(f"'{argument}' is not NAME=FILE")
        columns = read(path, ["time", "vout"])
        dbc, tone = im3_dbc(columns["time"], columns["vout"])
        print(f"{name} = {dbc:.3f}")
        print(f"{name}_tone_mv = {tone * 1e3:.3f}")


if __name__ == "__main__":
    run(main, "im3")
