"""Gain law of the chain: distance of the gain in dB from its best-fit line.

Usage: python3 benches/post/law.py FILE

FILE holds the columns vc and gain_db. Prints law_error_db, the largest
distance from the least-squares line over all points, and law_slope_db_per_v.
"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from columns import MeasureError, read, run  # noqa: E402


def law_error(control, gain_db):
    """(largest absolute residual of the least-squares line in dB, its slope in dB per volt)."""
    control, gain_db = numpy.asarray(control, float), numpy.asarray(gain_db, float)
    if len(control) < 3 or len(control) != len(gain_db):
        raise MeasureError("the law needs three points or more")
    if numpy.ptp(control) <= 0:
        raise MeasureError("the control voltage does not move")
    slope, offset = numpy.polyfit(control, gain_db, 1)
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
