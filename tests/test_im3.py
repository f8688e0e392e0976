import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

from columns import MeasureError  # noqa: E402
from im3 import im3_dbc  # noqa: E402

STEP = 2e-9


def two_tone(low_product, high_product, tone_low=0.1, tone_high=0.1, length=12.5e-6):
    time = numpy.arange(0, length + STEP / 2, STEP)
    signal = (tone_low * numpy.sin(2 * math.pi * 2.0e6 * time) + tone_high * numpy.sin(2 * math.pi * 2.1e6 * time)
              + low_product * numpy.sin(2 * math.pi * 1.9e6 * time + 0.3) + high_product * numpy.sin(2 * math.pi * 2.2e6 * time + 1.1)
              + 0.02)
    return time, signal


def write(path, time, signal):
    lines = [" time vout"] + [f" {t:.9e} {v:.9e}" for t, v in zip(time, signal)]
    path.write_text("\n".join(lines) + "\n")


def test_known_level():
    dbc, tone = im3_dbc(*two_tone(1e-3, 0.0))
    assert dbc == pytest.approx(-40.0, abs=0.05)
    assert tone == pytest.approx(0.1, rel=1e-3)


def test_worse_product_in_both_orders():
    low_first, _ = im3_dbc(*two_tone(2e-3, 0.5e-3))
    high_first, _ = im3_dbc(*two_tone(0.5e-3, 2e-3))
    assert low_first == pytest.approx(20 * math.log10(0.02), abs=0.05)
    assert high_first == pytest.approx(low_first, abs=0.05)


def test_weaker_tone_in_both_orders():
    first, tone_first = im3_dbc(*two_tone(1e-3, 0.0, tone_low=0.05, tone_high=0.1))
    second, tone_second = im3_dbc(*two_tone(1e-3, 0.0, tone_low=0.1, tone_high=0.05))
    assert first == pytest.approx(-34.0, abs=0.05)
    assert second == pytest.approx(-34.0, abs=0.05)
    assert tone_first == pytest.approx(0.05, rel=1e-3) and tone_second == pytest.approx(0.05, rel=1e-3)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        im3_dbc(*two_tone(1e-3, 0.0, length=5e-6))


def test_uneven_samples_fail():
    time, signal = two_tone(1e-3, 0.0)
    time[100] += STEP / 3
    with pytest.raises(MeasureError):
        im3_dbc(time, signal)


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "im3.py"), *arguments], capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write(tmp_path / "tones.dat", *two_tone(1e-3, 0.0))
    done = run(f"im3_max_dbc={tmp_path / 'tones.dat'}")
    assert done.returncode == 0
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["im3_max_dbc"]) == pytest.approx(-40.0, abs=0.05)
    assert float(values["im3_max_dbc_tone_mv"]) == pytest.approx(100.0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    done = run(f"im3_min_dbc={tmp_path / 'absent.dat'}")
    assert done.returncode != 0 and "no such file" in done.stderr
    assert done.stdout == ""


def test_garbled_file_fails():
    done = run(f"im3_min_dbc={ROOT / 'tests' / 'cases' / 'garbled_tones.dat'}")
    assert done.returncode != 0 and "not a number" in done.stderr


def test_missing_column_fails():
    done = run(f"im3_min_dbc={ROOT / 'tests' / 'cases' / 'law_points.dat'}")
    assert done.returncode != 0 and "no column" in done.stderr
