"""Gain law of the chain: distance of the gain in dB from its best-fit line.

Usage: python3 benches/post/law.py FILE

FILE holds the columns vc and gain_db. Prints law_error_db, the largest
distance of the points from the best-fit line over the range, and
law_slope_db_per_v.

The best-fit line is the least-squares line over the whole range of vc, not
over the points alone: each point is weighted by the stretch of vc it stands
for (the trapezoid rule), so the two end points count half. With equal weights
a coarse grid under-weights the steep ends of the law, and each halving of the
step raised the figure by about half of the rise before.
"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from columns import MeasureError, read, run  # noqa: E402


def law_error(control, gain_db):
    """(largest absolute residual of the best-fit line in dB, its slope in dB per volt)."""
    control, gain_db = numpy.asarray(control, float), numpy.asarray(gain_db, float)
    if len(control) < 3 or len(control) != len(gain_db):
        raise MeasureError("the law needs three points or more")
    order = numpy.argsort(control, kind="stable")
    control, gain_db = control[order], gain_db[order]
    step = numpy.diff(control)
    if numpy.any(step <= 0):
        raise MeasureError("the control voltage repeats a value")
    weight = numpy.zeros_like(control)
    weight[:-1] += step / 2
    weight[1:] += step / 2
    slope, offset = numpy.polyfit(control, gain_db, 1, w=numpy.sqrt(weight))
    residual = gain_db - (slope * control + offset)
    return float(numpy.max(numpy.abs(residual))), float(slope)


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: law.py FILE")
    columns = read(arguments[0], ["vc", "gain_db"])
    error, slope = law_error(columns["vc"], columns["gain_db"])
    print(f"law_error_db = {error:.4f}")
    print(f"law_slope_db_per_v = {slope:.3f}")


if __name__ == "__main__":
    run(main, "law")
