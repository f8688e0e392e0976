import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

from columns import MeasureError  # noqa: E402
from law import law_error  # noqa: E402


def test_straight_line_has_no_error():
    control = [0.3 + 0.05 * k for k in range(11)]
    error, slope = law_error(control, [-2.5 + 89.0 * (v - 0.3) for v in control])
    assert error == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(89.0, rel=1e-9)


def test_parabola_known_answer():
    # the ends stand for half a step each, so the best line of v^2 on -1, 0, 1 is 1/2
    error, slope = law_error([-1.0, 0.0, 1.0], [1.0, 0.0, 1.0])
    assert error == pytest.approx(0.5, rel=1e-9)
    assert slope == pytest.approx(0.0, abs=1e-12)


def test_parabola_over_the_whole_range():
    # the least-squares line of v^2 over 0 to 1 is v - 1/6, which misses by 1/6 at both ends and the centre
    control = [k / 100 for k in range(101)]
    error, slope = law_error(control, [v * v for v in control])
    assert error == pytest.approx(1.0 / 6.0, abs=1e-4)
    assert slope == pytest.approx(1.0, abs=1e-4)


def test_parabola_on_three_points():
    # weights 1/4, 1/2, 1/4 give the line v - 1/8; equal weights would give 1/6
    error, slope = law_error([0.0, 0.5, 1.0], [0.0, 0.25, 1.0])
    assert error == pytest.approx(0.125, rel=1e-9)
    assert slope == pytest.approx(1.0, rel=1e-9)


def test_steep_ends_settle_with_the_step():
    # two stages of (1 + x) / (1 - x) with x linear in v: a halving of a 12.5 mV step moves the figure by 0.01 dB or less
    def points(count):
        control = [0.3 + 0.5 * k / (count - 1) for k in range(count)]
        return control, [40.0 * math.log10((1 + x) / (1 - x)) for x in (2.22 * (v - 0.55) for v in control)]
    coarse, _ = law_error(*points(41))
    fine, _ = law_error(*points(81))
    assert abs(fine - coarse) < 0.01
    assert coarse == pytest.approx(1.07, abs=0.01)


def test_falling_law_keeps_its_sign():
    _, slope = law_error([0.3, 0.55, 0.8], [40.0, 20.0, 0.0])
    assert slope == pytest.approx(-80.0, rel=1e-9)


def test_largest_residual_in_both_orders():
    control = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8]
    line = [10.0 * v for v in control]
    first = list(line)
    first[1] += 1.0
    first[4] -= 0.5
    second = list(line)
    second[1] -= 0.5
    second[4] += 1.0
    error_first, slope_first = law_error(control, first)
    error_second, slope_second = law_error(control, second)
    assert error_first == pytest.approx(error_second, rel=1e-9)
    # the line through the bumps leans by -2 dB/V and rises by 0.1 dB at 0.55 V, so the bump at 0.4 V lies 0.6 dB above it
    assert error_first == pytest.approx(0.6, rel=1e-9)
    assert slope_first - 10.0 == pytest.approx(-2.0, rel=1e-9)
    assert slope_second - 10.0 == pytest.approx(2.0, rel=1e-9)


def test_point_order_does_not_matter():
    control = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8]
    gain = [0.0, 1.0, 0.0, 0.0, -0.5, 0.0]
    error, slope = law_error(control[::-1], gain[::-1])
    assert error == pytest.approx(0.6, rel=1e-9)
    assert slope == pytest.approx(-2.0, rel=1e-9)


def test_too_few_points_fail():
    with pytest.raises(MeasureError):
        law_error([0.3, 0.8], [0.0, 40.0])


def test_still_control_fails():
    with pytest.raises(MeasureError):
        law_error([0.5, 0.5, 0.5], [1.0, 2.0, 3.0])


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "law.py"), str(path)], capture_output=True, text=True)


def test_command_on_case():
    done = run(ROOT / "tests" / "cases" / "law_points.dat")
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["law_error_db"]) == pytest.approx(0.5, rel=1e-3)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.dat")
    assert done.returncode != 0 and done.stdout == ""


def test_garbled_file_fails():
    done = run(ROOT / "tests" / "cases" / "garbled_tones.dat")
    assert done.returncode != 0
