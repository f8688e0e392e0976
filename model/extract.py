"""Fits of the model's parameters to block simulations."""

import math
import os
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
from columns import MeasureError, read  # noqa: E402,F401

REFERENCE_HZ = 2.0e6


def read_response(path):
    """(frequency, complex gain) from a wrdata file with the columns frequency, gr and gi."""
    columns = read(path, ["frequency", "gr", "gi"])
    frequency = numpy.asarray(columns["frequency"])
    gain = numpy.asarray(columns["gr"]) + 1j * numpy.asarray(columns["gi"])
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency does not rise")
    return frequency, gain


def gain_at(frequency, gain, at=REFERENCE_HZ):
    """Magnitude of the gain at a frequency of the grid."""
    frequency = numpy.asarray(frequency, float)
    index = int(numpy.argmin(numpy.abs(frequency - at)))
    if abs(frequency[index] - at) > 1e-6 * at:
        raise MeasureError(f"{at:g} Hz is not a point of the sweep")
    return float(abs(gain[index]))


def corner_frequency(frequency, gain, at=REFERENCE_HZ):
    """Frequency above `at` where the gain has fallen 3 dB below its value at `at`, interpolated in log f."""
    frequency = numpy.asarray(frequency, float)
    level = 20 * numpy.log10(numpy.maximum(numpy.abs(gain), 1e-300))
    reference = 20 * math.log10(gain_at(frequency, gain, at))
    above = numpy.nonzero(frequency >= at * (1 - 1e-6))[0]
    for first, second in zip(above[:-1], above[1:]):
        if level[first] >= reference - 3 > level[second]:
            share = (level[first] - reference + 3) / (level[first] - level[second])
            low, high = math.log10(frequency[first]), math.log10(frequency[second])
            return 10 ** (low + share * (high - low))
    raise MeasureError(f"the gain does not fall 3 dB below its value at {at:g} Hz within the sweep")


def midband_gain(gain_reference, pole, at=REFERENCE_HZ):
    """Gain ahead of a single pole that gives `gain_reference` at `at`."""
    return gain_reference * math.sqrt(1 + (at / pole) ** 2)


def control_law(select, middle, step, low, high, sharpness):
    """x for a selected control voltage: (select - middle) / step, clamped smoothly at low (< 0) and high (> 0)."""
    linear = (numpy.asarray(select, float) - middle) / step
    limit = numpy.where(linear < 0, -low, high)
    return linear / (1 + numpy.abs(linear / limit) ** sharpness) ** (1 / sharpness)


def fit_control(control, x, divider, linear_limit=0.5):
    """Control law of the gain controller from x against vc.

    The step and the middle come from a line through the points with |x| under
    linear_limit, each clamp is the median x of the points that the line overshoots by
    more than 15 %, and the sharpness is the one of a coarse grid that fits all points best.
    """
    control, x = numpy.asarray(control, float), numpy.asarray(x, float)
    if len(control) != len(x) or len(control) < 5:
        raise MeasureError("the control law needs five points or more")
    inner = numpy.abs(x) < linear_limit
    if inner.sum() < 3:
        raise MeasureError("fewer than three points in the linear part of the control law")
    slope, intercept = numpy.polyfit(control[inner], x[inner], 1)
    if slope <= 0:
        raise MeasureError("x does not rise with vc")
    line = slope * control + intercept
    low_points = x[(line < 0) & (line < 1.15 * x)]
    high_points = x[(line > 0) & (line > 1.15 * x)]
    if len(low_points) == 0 or len(high_points) == 0:
        raise MeasureError("the control law is not clamped at both ends of the sweep")
    low, high = -float(numpy.median(low_points)), float(numpy.median(high_points))
    step = divider / slope
    middle = -intercept / slope * divider
    select = divider * control
    best = None
    for sharpness in (2, 4, 6, 8, 12, 16, 24, 32, 48, 64):
        error = float(numpy.max(numpy.abs(control_law(select, middle, step, low, high, sharpness) - x)))
        if best is None or error < best[1]:
            best = (sharpness, error)
    return {"middle": middle, "step": step, "low": low, "high": high, "sharpness": best[0], "error": best[1]}


def select_for(x, middle, step, low, high, sharpness):
    """Selected control voltage that gives x under the clamped law (the inverse of control_law)."""
    limit = -low if x < 0 else high
    if abs(x) >= abs(limit):
        raise MeasureError(f"x = {x:g} lies beyond its clamp {limit:g}")
    linear = x / (1 - abs(x / limit) ** sharpness) ** (1 / sharpness)
    return middle + step * linear


def stage_law(x, k, eps_x, eps_xx):
    """Stage gain k (1+x)/(1-x)/(1+eps) with eps = eps_x x + eps_xx x^2."""
    x = numpy.asarray(x, float)
    return k * (1 + x) / (1 - x) / (1 + eps_x * x + eps_xx * x * x)


def fit_stage(x, gain):
    """(k, eps_x, eps_xx) of stage_law, from the gain at three or more x.

    k and a constant part of eps cannot be told apart in gain data, so eps is
    zero at x = 0 and k is the gain there.
    """
    x, gain = numpy.asarray(x, float), numpy.asarray(gain, float)
    if len(x) != len(gain) or len(x) < 3:
        raise MeasureError("the stage law needs three points or more")
    if numpy.any(gain <= 0) or numpy.any(numpy.abs(x) >= 1):
        raise MeasureError("a stage gain is not positive or x is out of range")
    inverse = (1 + x) / (1 - x) / gain
    curve, slope, constant = numpy.polyfit(x, inverse, 2)
    if constant <= 0:
        raise MeasureError("the stage law has no positive gain at x = 0")
    return 1 / constant, slope / constant, curve / constant


def fit_quadratic(x, values):
    """(c0, c1, c2) of c0 + c1 x + c2 x^2 through the points."""
    x, values = numpy.asarray(x, float), numpy.asarray(values, float)
    if len(x) != len(values) or len(x) < 3:
        raise MeasureError("a quadratic needs three points or more")
    c2, c1, c0 = numpy.polyfit(x, values, 2)
    return float(c0), float(c1), float(c2)


def cubic_law(x, h3):
    """(c0, c1, c2) of h3 = c0 + c1 x + c2 ((1+x)/(1-x))^2 through the points.

    Each point is weighted by the inverse of its value, floored at 1 /V^2, so
    that the small values at the bottom of the range, which set the IM3 there,
    count as much as the large ones at the top.
    """
    x, h3 = numpy.asarray(x, float), numpy.asarray(h3, float)
    if len(x) != len(h3) or len(x) < 3:
        raise MeasureError("the cubic law needs three points or more")
    if numpy.any(numpy.abs(x) >= 1):
        raise MeasureError("x is out of range")
    basis = numpy.column_stack([numpy.ones_like(x), x, ((1 + x) / (1 - x)) ** 2])
    weight = 1 / numpy.maximum(numpy.abs(h3), 1.0)
    solution, *_ = numpy.linalg.lstsq(basis * weight[:, None], h3 * weight, rcond=None)
    return tuple(float(value) for value in solution)


def cubic_term(vin, vout, window):
    """(a1, h3) of vout = a0 + a1 v + a2 v^2 + a1 h3 v^3 over |v| <= window."""
    vin, vout = numpy.asarray(vin, float), numpy.asarray(vout, float)
    inside = numpy.abs(vin) <= window * (1 + 1e-9)
    if inside.sum() < 7:
        raise MeasureError(f"fewer than seven points of the transfer curve within +-{window:g} V")
    if numpy.max(vin[inside]) < 0.8 * window or numpy.min(vin[inside]) > -0.8 * window:
        raise MeasureError(f"the transfer curve does not reach +-{window:g} V")
    a3, a2, a1, a0 = numpy.polyfit(vin[inside], vout[inside], 3)
    if a1 == 0:
        raise MeasureError("the transfer curve has no slope")
    return float(a1), float(a3 / a1)


def slope_at_zero(vin, vout):
    """Slope of the transfer curve at zero input, from the two points either side of it."""
    vin, vout = numpy.asarray(vin, float), numpy.asarray(vout, float)
    below, above = vin[vin < 0], vin[vin > 0]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError("the transfer curve does not cross zero input")
    low, high = numpy.argmax(numpy.where(vin < 0, vin, -numpy.inf)), numpy.argmin(numpy.where(vin > 0, vin, numpy.inf))
    return float((vout[high] - vout[low]) / (vin[high] - vin[low]))


def dac_lsb(out_top, out_bottom, gain):
    """Input-referred LSB from the stage output at codes 255 and 0 and the stage's DC gain."""
    if gain <= 0:
        raise MeasureError("the stage's DC gain is not positive")
    return (out_top - out_bottom) / 255.0 / gain
