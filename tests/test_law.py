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
    # on -1, 0, 1 the best line of v^2 is 2/3, so the centre lies 2/3 below it
    error, slope = law_error([-1.0, 0.0, 1.0], [1.0, 0.0, 1.0])
    assert error == pytest.approx(2.0 / 3.0, rel=1e-9)
    assert slope == pytest.approx(0.0, abs=1e-12)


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
    error_first, _ = law_error(control, first)
    error_second, _ = law_error(control, second)
    assert error_first == pytest.approx(error_second, rel=1e-9)
    # the line through the bumps leans by -1.2857 dB/V and rises by 0.0833 dB
    assert error_first == pytest.approx(0.7238095, rel=1e-6)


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
    assert float(values["law_error_db"]) == pytest.approx(2.0 / 3.0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.dat")
    assert done.returncode != 0 and done.stdout == ""


def test_garbled_file_fails():
    done = run(ROOT / "tests" / "cases" / "garbled_tones.dat")
    assert done.returncode != 0
