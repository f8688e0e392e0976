import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

from columns import MeasureError  # noqa: E402
from noise_share import read_raw, shares  # noqa: E402

# block a has two devices of 3 and 4 nV/rtHz at the output, block b one of 12, the bench reference none;
# each device total is followed by one of its components, as ngspice writes them
DEVICES = [("onoise_n.xdut.xa.xm1.nsg13_lv_nmos", 3e-9), ("onoise_n.xdut.xa.xm1.nsg13_lv_nmos_idid", 3e-9),
           ("onoise_r.xdut.xa.r2", 4e-9), ("onoise_r.xdut.xa.r2_thermal", 4e-9),
           ("onoise_n.xdut.xb.xr1.nr1", 12e-9), ("onoise_n.xdut.xb.xr1.nr1_body thermal noise", 12e-9),
           ("onoise_n.xrref.nr1", 0.0)]
GAIN = 10.0


def raw_text(devices, gain=GAIN):
    total = math.sqrt(sum(value ** 2 for name, value in devices if not name.endswith(("_idid", "_thermal", "noise"))))
    names = ["frequency", "inoise_spectrum", *(name for name, _ in devices), "onoise_spectrum"]
    values = [2e6, total / gain, *(value for _, value in devices), total]
    lines = ["Title: * noise share case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{value:.15e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def test_known_shares(tmp_path):
    (tmp_path / "noise.raw").write_text(raw_text(DEVICES))
    found = shares(read_raw(tmp_path / "noise.raw"))
    assert found["a"] == pytest.approx(0.5e-9, rel=1e-9)
    assert found["b"] == pytest.approx(1.2e-9, rel=1e-9)
    assert found["outside"] == 0.0


def test_order_of_names_does_not_matter(tmp_path):
    shuffled = list(DEVICES)
    random.Random(7).shuffle(shuffled)
    (tmp_path / "noise.raw").write_text(raw_text(shuffled))
    found = shares(read_raw(tmp_path / "noise.raw"))
    assert found["a"] == pytest.approx(0.5e-9, rel=1e-9) and found["b"] == pytest.approx(1.2e-9, rel=1e-9)


def test_larger_block_in_both_orders(tmp_path):
    swapped = [(name.replace("xa.", "xc.").replace("xb.", "xa.").replace("xc.", "xb."), value) for name, value in DEVICES]
    (tmp_path / "noise.raw").write_text(raw_text(swapped))
    found = shares(read_raw(tmp_path / "noise.raw"))
    assert found["b"] == pytest.approx(0.5e-9, rel=1e-9) and found["a"] == pytest.approx(1.2e-9, rel=1e-9)


def test_gain_divides(tmp_path):
    (tmp_path / "noise.raw").write_text(raw_text(DEVICES, gain=20.0))
    assert shares(read_raw(tmp_path / "noise.raw"))["b"] == pytest.approx(0.6e-9, rel=1e-9)


def test_no_device_noise_fails():
    with pytest.raises(MeasureError, match="no device noise"):
        shares({"frequency": 2e6, "inoise_spectrum": 1e-9, "onoise_spectrum": 1e-8})


def test_zero_input_noise_fails():
    with pytest.raises(MeasureError, match="zero"):
        shares({"frequency": 2e6, "inoise_spectrum": 0.0, "onoise_spectrum": 0.0, "onoise_r.xdut.xa.r1": 0.0})


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "noise_share.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    (tmp_path / "noise.raw").write_text(raw_text(DEVICES))
    done = run(tmp_path / "noise.raw")
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["noise_a_nv"]) == pytest.approx(0.5, rel=1e-6)
    assert float(values["noise_b_nv"]) == pytest.approx(1.2, rel=1e-6)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.raw")
    assert done.returncode != 0 and "no such file" in done.stderr


def test_garbled_value_fails(tmp_path):
    (tmp_path / "noise.raw").write_text(raw_text(DEVICES).replace("1.200000000000000e-08", "1.2e-08x", 1))
    done = run(tmp_path / "noise.raw")
    assert done.returncode != 0 and done.stdout == ""


def test_truncated_file_fails(tmp_path):
    (tmp_path / "noise.raw").write_text(raw_text(DEVICES)[:-60])
    done = run(tmp_path / "noise.raw")
    assert done.returncode != 0 and done.stdout == ""


def test_not_a_raw_file_fails():
    done = run(ROOT / "tests" / "cases" / "law_points.dat")
    assert done.returncode != 0 and "not an ASCII raw file" in done.stderr
