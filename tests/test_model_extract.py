import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
from extract import MeasureError  # noqa: E402


def single_pole(frequency, gain, pole):
    return gain / (1 + 1j * numpy.asarray(frequency) / pole)


def sweep():
    return 2e5 * 10 ** (numpy.arange(41) / 10)


def test_gain_at_reads_the_grid_point():
    frequency = sweep()
    assert extract.gain_at(frequency, single_pole(frequency, 4.0, 40e6)) == pytest.approx(4.0 / math.hypot(1, 0.05), rel=1e-9)


def test_gain_at_off_grid_fails():
    frequency = numpy.array([1e6, 3e6, 5e6])
    with pytest.raises(MeasureError):
        extract.gain_at(frequency, numpy.ones(3))


def test_corner_of_a_single_pole():
    frequency = sweep()
    # 3 dB below the value at 2 MHz, which already lies 0.011 dB down
    pole = extract.corner_frequency(frequency, single_pole(frequency, 4.0, 20e6))
    assert pole == pytest.approx(20e6, rel=0.03)
    assert extract.midband_gain(extract.gain_at(frequency, single_pole(frequency, 4.0, 20e6)), 20e6) == pytest.approx(4.0, rel=1e-9)


def test_corner_beyond_the_sweep_fails():
    frequency = sweep()
    with pytest.raises(MeasureError):
        extract.corner_frequency(frequency, single_pole(frequency, 4.0, 1e12))


def test_control_law_known_answer():
    control = numpy.arange(0, 1.2001, 0.025)
    x = extract.control_law(0.5 * control, 0.275, 0.22, 0.61, 0.63, 48)
    fit = extract.fit_control(control, x, divider=0.5)
    assert fit["middle"] == pytest.approx(0.275, abs=2e-3)
    assert fit["step"] == pytest.approx(0.22, rel=0.01)
    assert fit["low"] == pytest.approx(0.61, abs=0.01)
    assert fit["high"] == pytest.approx(0.63, abs=0.01)
    # x rises with vc, and the clamp at the low end is negative
    assert x[0] < -0.6 and x[-1] > 0.6


def test_control_law_falling_fails():
    control = numpy.arange(0, 1.2001, 0.025)
    x = extract.control_law(-0.5 * control, -0.275, 0.22, 0.61, 0.63, 48)
    with pytest.raises(MeasureError):
        extract.fit_control(control, x, divider=0.5)


def test_control_law_without_clamp_fails():
    control = numpy.arange(0.3, 0.8001, 0.025)
    with pytest.raises(MeasureError):
        extract.fit_control(control, 2.28 * (control - 0.55), divider=0.5)


def test_select_for_inverts_the_law():
    select = extract.select_for(0.57, 0.275, 0.22, 0.61, 0.63, 48)
    assert float(extract.control_law(select, 0.275, 0.22, 0.61, 0.63, 48)) == pytest.approx(0.57, rel=1e-9)
    select = extract.select_for(-0.5, 0.275, 0.22, 0.61, 0.63, 48)
    assert float(extract.control_law(select, 0.275, 0.22, 0.61, 0.63, 48)) == pytest.approx(-0.5, rel=1e-9)
    with pytest.raises(MeasureError):
        extract.select_for(0.7, 0.275, 0.22, 0.61, 0.63, 48)


def test_stage_law_known_answer():
    x = [-0.57, -0.3, 0.0, 0.3, 0.57]
    gain = extract.stage_law(x, 1.96, 0.1, 0.05)
    k, eps_x, eps_xx = extract.fit_stage(x, gain)
    assert (k, eps_x, eps_xx) == pytest.approx((1.96, 0.1, 0.05), rel=1e-6)
    # eps rises with x here, so the gain at the top lies below the ideal law
    assert gain[-1] < 1.96 * 1.57 / 0.43


def test_stage_law_sign_of_eps():
    x = [-0.5, 0.0, 0.5]
    _, eps_x, _ = extract.fit_stage(x, extract.stage_law(x, 2.0, -0.2, 0.0))
    assert eps_x == pytest.approx(-0.2, rel=1e-6)


def test_stage_law_bad_input_fails():
    with pytest.raises(MeasureError):
        extract.fit_stage([0.0, 0.5], [2.0, 6.0])
    with pytest.raises(MeasureError):
        extract.fit_stage([-0.5, 0.0, 0.5], [0.7, -2.0, 6.0])


def test_cubic_term_known_answer():
    vin = numpy.linspace(-0.1, 0.1, 41)
    vout = 0.01 + 3.0 * vin + 0.5 * vin ** 2 - 3.0 * 20.0 * vin ** 3
    a1, h3 = extract.cubic_term(vin, vout, 0.1)
    assert a1 == pytest.approx(3.0, rel=1e-9)
    assert h3 == pytest.approx(-20.0, rel=1e-9)


def test_cubic_term_window_too_wide_fails():
    vin = numpy.linspace(-0.01, 0.01, 41)
    with pytest.raises(MeasureError):
        extract.cubic_term(vin, 3 * vin, 0.1)


def test_cubic_law_known_answer():
    x = numpy.array([-0.57, -0.28, 0.0, 0.29, 0.57])
    h3 = 0.6 + 10.0 * x + 9.7 * ((1 + x) / (1 - x)) ** 2
    assert extract.cubic_law(x, h3) == pytest.approx((0.6, 10.0, 9.7), rel=1e-6)


def test_slope_and_lsb():
    vin = numpy.linspace(-5e-4, 5e-4, 5)
    assert extract.slope_at_zero(vin, 7.4 * vin + 1e-3) == pytest.approx(7.4, rel=1e-9)
    assert extract.dac_lsb(0.178, -0.180, 7.4) == pytest.approx(0.358 / 255 / 7.4, rel=1e-9)
    # a code that raises the output gives a positive LSB, the sign the search expects
    assert extract.dac_lsb(-0.178, 0.180, 7.4) < 0
    with pytest.raises(MeasureError):
        extract.dac_lsb(0.178, -0.180, 0.0)


def test_response_file(tmp_path):
    path = tmp_path / "ac"
    frequency = sweep()
    gain = single_pole(frequency, 2.0, 50e6)
    lines = [" frequency gr gi"] + [f" {f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")
    read_frequency, read_gain = extract.read_response(path)
    assert extract.gain_at(read_frequency, read_gain) == pytest.approx(2.0 / math.hypot(1, 0.04), rel=1e-8)


def test_response_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        extract.read_response(tmp_path / "absent")
    with pytest.raises(MeasureError):
        extract.read_response(ROOT / "tests" / "cases" / "garbled_tones.dat")
